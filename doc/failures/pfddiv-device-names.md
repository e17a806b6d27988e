# PFD netlist rejected for a repeated device name

## What failed
ngspice stopped with "device already exists" on the first run of `bench/pfd.sp`.

## Cause
The dn flop devices were named XMNd1 to XMNd8 and the first reset delay inverter XMND1. ngspice folds instance names to lower case, so the two names were the same device.

## Fix
The delay inverters were renamed, and the reset gate later replaced them. Device names in `kq_pfd` must differ in more than case.

## Run
`bench/pfd.sp` at the tt corner.
