# Kit devices ignore mult in the trim cells

The first duty DAC and skew load arrays gave the wrong ratios. A device check at tt (nfet w=0.42 l=4 at the bias gate voltage) read 0.61 uA with mult=1 and the same 0.61 uA with mult=10, so every binary-weighted leg carried one unit and the fixed and code parts of the pull-up current collapsed to about 1.2 uA.

The kit wrapper used by the models configuration does not apply mult to these devices. We now build every weighted leg as nf fingers of the unit width (bit k has 2^k fingers), which scales the current and gate area exactly and keeps the diffusion sharing in the ad, as, pd and ps values.

## Run
An operating-point check of single kit devices at tt, then `bench/trim.sp` at tt.
