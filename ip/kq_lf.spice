.subckt kq_lf vctrl vss
.param r_ohm = 7.5k c_main = 40p c_shunt = 1.2p

* VALUES TO SIZES
* Lengths come from the kit's high-poly sheet and head resistance at w = 1.41,
* and squares from the MIM area capacitance, so the three values above can be
* changed alone.
.param r_w = 1.41
.param r_l = {(r_ohm - 345.83 / (r_w + 0.1548)) * (r_w - 0.001) / 317.39 - 0.247}
.param c_side = {sqrt(c_main / 2e-15)}
.param c3_side = {sqrt(c_shunt / 2e-15)}

XR zero vctrl vss sky130_fd_pr__res_high_po w={r_w} l={r_l} $ 7.5 kOhm sets the zero near 0.53 MHz
XC zero vss sky130_fd_pr__cap_mim_m3_1 w={c_side} l={c_side} $ 40 pF main capacitor
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w={c3_side} l={c3_side} $ 1.2 pF ripple pole near 18 MHz

Cwzero zero vss 5f $ wire estimate
Cwvctrl vctrl vss 5f $ wire estimate
.ends kq_lf
