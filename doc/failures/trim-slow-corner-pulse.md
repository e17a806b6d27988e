# Duty trim swallows the pulse at the slow corner

At ss (1.71 V, 105 C) the trim bench finds no output edges at the nominal codes and at duty codes above about 12, and prints no figures. The slow node of the duty trim falls only to about 0.56 V before the input turns, so its output pulse narrows to about a quarter of the period, and the first loaded node of the skew trim then swings only from 1.7 V to 1.1 V and never crosses its threshold.

The starved edges were sized for about 250 ps to threshold at tt, which leaves no margin for the slower bias current (7.5 uA against 9 uA in the bench) and the higher thresholds at ss. This is open. The intended fix is to roughly double the starved currents and the fixed share of the DAC so the edges reach the rails within half a period at ss, then to restore the 0.2 % step with a longer or smaller DAC unit.

## Run
`bench/trim.sp` at the ss corner.
