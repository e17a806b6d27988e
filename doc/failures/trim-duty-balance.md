# Duty trim step too coarse and off centre

The first working duty trim at tt moved 0.7 % a code and sat at 37 % duty at code 32, because the code part of the pull-up current was as large as the fixed part and the fixed pull-down current was far from the code-32 pull-up current.

We lengthened the DAC unit to l=18 (about 0.15 uA a finger), raised the fixed leg to w=7 at l=1, mirrored the diode three times into the starving pfet, and sized the pull-down starving nfet (w=11.5 l=0.5) for equal edges at code 32. The tt trim bench now reads 0.16 to 0.32 % a code and 52 % at code 32.

The DAC, the fixed leg and the starving devices described here were replaced in the rebuild for the slow corner (see "Duty trim swallows the pulse at the slow corner").

## Run
`bench/trim.sp` at tt, duty sweep.
