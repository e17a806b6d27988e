# Fastest bands overlap 4.85 % at ff with the capacitor high

## What failed
The oscillator bench at the crossing ff_rc_high (ff, 1.89 V, -40 C, resistor and capacitor high) found
bands 0 and 1 overlapping by 4.85 % on the credited window, against 8 %. Every other pair overlapped by
8.49 % or more, and range_low, range_high and ring_at_vss were met.

## Cause
The transistors and the supply are those of the ff corner, so the credited window of band 0 is the same,
0.84 to 1.26 V (1591.3 to 1967.5 MHz, against 1586.0 to 1963.5 MHz at ff). Band 1 adds the smallest band
capacitor, and with the kit's MIM capacitance high that capacitor slows the ring by more. At 0.84 V the
step from band 1 to band 0 is 18.8 % at ff_rc_high and 12.8 % at ff, so the top of band 1 (1668.5 MHz,
against 1751.3 MHz at ff) no longer reaches far enough past the bottom of band 0. The overlap of the pair
is roughly the credited window's ratio (23.6 %) over the step, less one. This is the mechanism of the note
“Fastest bands overlap too little at ff”, where the always-on tail was narrowed to 7/0.3 um for 10.43 % at
ff.

## Fix
Not mended here, because a change to the ring moves the band table, the presets and the gain code of
every bench, and the ring core is resized when it is drawn. The candidates are a smaller unit capacitor for
bit 0 alone, which lowers the step between the two fastest bands, or a narrower always-on tail (6/0.3 um
gave 16.05 % at ff on the screening bench of that note), which lowers the frequency at vctrl = vss. Either
must keep ring_at_vss and the top of the covered span at ss with the margin that the drawn ring needs.

## Runs
`signoff sim bench/crossings.toml osc --corner ff_rc_high` on 0e332d4 (build/runs/osc_ff_rc_high) and
`signoff sim signoff/keaquad.toml osc --corner ff` on 51f2d25 (build/runs/osc_ff_ref), which gave the CI
run's figures at ff (10.42 % at bands 0 and 1).
