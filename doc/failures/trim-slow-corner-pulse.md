# Duty trim swallows the pulse at the slow corner

At ss (1.71 V, 105 C) the trim bench found no output edges at the nominal codes and at duty codes above about 12, and printed no figures. The slow node of the duty trim fell only to about 0.56 V before the input turned, so its output pulse narrowed to about a quarter of the period, and the first loaded node of the skew trim then swung only from 1.7 V to 1.1 V and never crossed its threshold.

The starved ramps never reached the rails, even at tt (0.13 to 1.77 V), and the trim worked only because the node went back and forth around the output threshold. The range of the DAC came from that partial swing, which collapses at ss.

The duty trim was rebuilt so that every ramp starts from a rail and ends at the other:
- a finishing device beside each starving device pulls the slow node to the rail once the output has switched,
- the starving devices are mirrored from narrow local diodes at a high overdrive, so they stay small and the slow node stays near 10 fF,
- the DAC now takes current from the pull-down diode instead of adding it to the pull-up, so one fixed pfet diode feeds both sides and the two edges track across corners.

The trim bench now reads 55.5 to 45.8 % duty at ss with 52.3 % at code 32, and the slowest pull-down edge (code 63) reaches the output 285 ps after the input.

Two targets are not fully met. The step grows with the code because the pull-down current falls, from 0.11 % at code 1 to 0.50 % at code 63 at tt, so the largest step between codes 16 and 48 is 0.29 % against a target of 0.2 %, and the range around code 32 is +3.8 and -8.8 % instead of +-6 %. The steps at codes 16 and 32 are only 0.03 and 0.005 % at tt, still positive, because the single finger of bit 0 carries about 10 % more current than a finger of the wider bits.

## Run
`bench/trim.sp` at ss, tt and ff.
