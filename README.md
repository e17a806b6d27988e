# keaquad

keaquad is a quadrature clock generator IP for the SKY130 1.8 V process. From a 100 MHz reference a
charge-pump PLL multiplies by 6, 7 or 8 and a two-stage differential ring oscillator gives four phases
(I, Q, Ib, Qb) at 600, 700 or 800 MHz. The two ring stages are a quarter period apart, so quadrature comes
from the ring itself. Each phase passes a differential-to-CMOS converter, a duty trim, a skew trim and a
spine buffer into a 150 fF clock-spine load. An XOR skew monitor with a clocked comparator lets the control
logic trim duty and spacing.

```
ref --> PFD (en) --> pump (N x gain code) --> R-C-C3 --> vctrl --> ring, 2 stages, 16 bands --> ip/in, qp/qn
         ^                                                               |
         +---------- TSPC /6 /7 /8 <-- tap <-- D2S(I) <------------------+
                                                                         v
                            D2S --> duty trim --> skew trim --> spine buffer --> 150 fF   (x4)
spine phases --> mux --> XOR, XNOR --> chop --> RC legs (50 ns) --> comparator --> control logic
```

## Results

RESULTS_TABLE

## Tools

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice, GNU make and
Python 3 with venv. The SKY130 PDK must be under `$PDK_ROOT`. Python packages (numpy, matplotlib, pytest) are
installed into `build/venv` by the Makefile.

`signoff run signoff/keaquad.toml` is the project's sign-off. Only its last line `SIGNOFF PASS` means signed
off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints.

## Getting started

Two commands set everything up on a fresh machine:

```
make loop CORNER=tt    # the whole transistor loop at N = 8; prints lock, spacing and duty
make test              # the project's own tests
```

`make corners` runs the loop at the slow and fast corners, `make osc` the oscillator bench, and
`make signoff` the whole sign-off. `.ci/run` installs what it needs, runs `make test` and then
`signoff run` on every configuration in `signoff/`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and `kq_core`, the top level |
| `bench/` | ngspice decks, the command benches `osc.py` and `loop.py`, and the measurement code |
| `signoff/` | the configuration, the copy of the locked limits, and the pending list |
| `doc/` | design review, design-failure notes and plots |
| `tests/` | tests of the measurement code, inputs in `tests/cases/` |
