// Model parameters read once from the file named by +params=FILE.
`timescale 1fs/1fs
package kq_params;

  localparam int MAX_NAMES = 128;
  localparam int MAX_VALUES = 2048;

  string names [0:MAX_NAMES-1];
  int first [0:MAX_NAMES-1];
  int count [0:MAX_NAMES-1];
  real values [0:MAX_VALUES-1];
  int name_total = 0;
  int value_total = 0;
  bit loaded = 0;
  string source = "";

  // CHARACTER CLASSES
  function automatic bit is_space(byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;   // space, tab, line feed, return
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit is_name(string token);
    byte c;
    if (token.len() == 0) return 0;
    for (int i = 0; i < token.len(); i++) begin
      c = token[i];
      if (!(is_digit(c) || (c >= "a" && c <= "z") || c == "_")) return 0;
    end
    return !is_digit(token[0]);
  endfunction

  // Decimal number with optional sign, fraction and exponent, nothing else.
  function automatic bit is_number(string token);
    int i, mantissa, exponent;
    i = 0;
    mantissa = 0;
    exponent = 0;
    if (i < token.len() && (token[i] == "+" || token[i] == "-")) i++;
    while (i < token.len() && is_digit(token[i])) begin i++; mantissa++; end
    if (i < token.len() && token[i] == ".") begin
      i++;
      while (i < token.len() && is_digit(token[i])) begin i++; mantissa++; end
    end
    if (mantissa == 0) return 0;
    if (i < token.len() && (token[i] == "e" || token[i] == "E")) begin
      i++;
      if (i < token.len() && (token[i] == "+" || token[i] == "-")) i++;
      while (i < token.len() && is_digit(token[i])) begin i++; exponent++; end
      if (exponent == 0) return 0;
    end
    return i == token.len();
  endfunction

  function automatic int find(string name);
    for (int k = 0; k < name_total; k++)
      if (names[k] == name) return k;
    return -1;
  endfunction

  // FILE READING
  function automatic void add_line(string line, int number);
    string token;
    int start;
    int cut;
    int entry;
    bit have_name;

    have_name = 0;
    entry = 0;
    cut = line.len();
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") begin cut = i; break; end

    start = -1;
    for (int i = 0; i <= cut; i++) begin
      if (i < cut && !is_space(line[i])) begin
        if (start < 0) start = i;
      end else if (start >= 0) begin
        token = line.substr(start, i - 1);
        start = -1;
        if (!have_name) begin
          if (!is_name(token))
            $fatal(1, "%s line %0d: '%s' is not a parameter name", source, number, token);
          if (find(token) >= 0)
            $fatal(1, "%s line %0d: %s is given twice", source, number, token);
          if (name_total == MAX_NAMES)
            $fatal(1, "%s line %0d: more than %0d names", source, number, MAX_NAMES);
          entry = name_total;
          names[entry] = token;
          first[entry] = value_total;
          count[entry] = 0;
          name_total++;
          have_name = 1;
        end else begin
          if (!is_number(token))
            $fatal(1, "%s line %0d: '%s' is not a number", source, number, token);
          if (value_total == MAX_VALUES)
            $fatal(1, "%s line %0d: more than %0d values", source, number, MAX_VALUES);
          values[value_total] = token.atoreal();
          value_total++;
          count[entry]++;
        end
      end
    end

    if (have_name && count[entry] == 0)
      $fatal(1, "%s line %0d: %s has no value", source, number, names[entry]);
  endfunction

  function automatic void load();
    int fd, number;
    string line;
    if (loaded) return;
    number = 0;
    if (!$value$plusargs("params=%s", source))
      $fatal(1, "no parameter file: give +params=FILE");
    fd = $fopen(source, "r");
    if (fd == 0) $fatal(1, "cannot open parameter file %s", source);
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      number++;
      add_line(line, number);
    end
    $fclose(fd);
    if (name_total == 0) $fatal(1, "%s holds no parameters", source);
    loaded = 1;
  endfunction

  // LOOK-UP
  // Every look-up calls the reader once, because Verilator inlines it at each call.
  function automatic int entry_of(string name);
    int entry;
    load();
    entry = find(name);
    if (entry < 0) $fatal(1, "%s: parameter %s is missing", source, name);
    return entry;
  endfunction

  function automatic real value_at(int entry, string name, int index);
    if (index < 0 || index >= count[entry])
      $fatal(1, "%s: %s has %0d values, value %0d was asked for", source, name, count[entry], index);
    return values[first[entry] + index];
  endfunction

  function automatic int size(string name);
    return count[entry_of(name)];
  endfunction

  function automatic real item(string name, int index);
    return value_at(entry_of(name), name, index);
  endfunction

  function automatic real scalar(string name);
    int entry;
    entry = entry_of(name);
    if (count[entry] != 1) $fatal(1, "%s: %s must have one value", source, name);
    return value_at(entry, name, 0);
  endfunction

  // Exactly the given number of values, so a short table is caught at start.
  function automatic real element(string name, int length, int index);
    int entry;
    entry = entry_of(name);
    if (count[entry] != length)
      $fatal(1, "%s: %s has %0d values, %0d expected", source, name, count[entry], length);
    return value_at(entry, name, index);
  endfunction

endpackage
