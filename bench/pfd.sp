* kq_pfd testbench: reset pulse, phase errors of 0, +-1 ns, +-20 ps and +-5 ps, enable hold, power

.option method=trap
Vdd vdd 0 {vdd}

* DRIVERS
.subckt driver vdd vss in out
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends driver

* pump switch gates, about 5 fF on each output
.subckt switches vdd vss up upb dn dnb
XMN0 o0 up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP0 o0 up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 o1 upb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 o1 upb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 o2 dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 o2 dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 o3 dnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 o3 dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends switches

* STIMULUS
* ref edges at 2 ns + k 10 ns, fb shifted by the phase error, en high from 27 ns
Vref sref 0 pulse(0 {vdd} 2n 60p 60p 4.94n 10n)
Vfb_zero sfb_zero 0 pulse(0 {vdd} 2n 60p 60p 4.94n 10n)
Vfb_lag1n sfb_lag1n 0 pulse(0 {vdd} 3n 60p 60p 4.94n 10n)
Vfb_lead1n sfb_lead1n 0 pulse(0 {vdd} 1n 60p 60p 4.94n 10n)
Vfb_lag20p sfb_lag20p 0 pulse(0 {vdd} 2.02n 60p 60p 4.94n 10n)
Vfb_lead20p sfb_lead20p 0 pulse(0 {vdd} 1.98n 60p 60p 4.94n 10n)
Vfb_lag5p sfb_lag5p 0 pulse(0 {vdd} 2.005n 60p 60p 4.94n 10n)
Vfb_lead5p sfb_lead5p 0 pulse(0 {vdd} 1.995n 60p 60p 4.94n 10n)
Ven sen 0 pwl(0 0 27n 0 27.06n {vdd})
xden vdd 0 sen en driver

* DETECTORS
* fb lags ref for a positive error, so up is the wider output
xdr_zero vdd 0 sref ref_zero driver
xdf_zero vdd 0 sfb_zero fb_zero driver
xzero vddz 0 en ref_zero fb_zero up_zero upb_zero dn_zero dnb_zero kq_pfd
xsw_zero vdd 0 up_zero upb_zero dn_zero dnb_zero switches
xdr_lag1n vdd 0 sref ref_lag1n driver
xdf_lag1n vdd 0 sfb_lag1n fb_lag1n driver
xlag1n vdd 0 en ref_lag1n fb_lag1n up_lag1n upb_lag1n dn_lag1n dnb_lag1n kq_pfd
xsw_lag1n vdd 0 up_lag1n upb_lag1n dn_lag1n dnb_lag1n switches
xdr_lead1n vdd 0 sref ref_lead1n driver
xdf_lead1n vdd 0 sfb_lead1n fb_lead1n driver
xlead1n vdd 0 en ref_lead1n fb_lead1n up_lead1n upb_lead1n dn_lead1n dnb_lead1n kq_pfd
xsw_lead1n vdd 0 up_lead1n upb_lead1n dn_lead1n dnb_lead1n switches
xdr_lag20p vdd 0 sref ref_lag20p driver
xdf_lag20p vdd 0 sfb_lag20p fb_lag20p driver
xlag20p vdd 0 en ref_lag20p fb_lag20p up_lag20p upb_lag20p dn_lag20p dnb_lag20p kq_pfd
xsw_lag20p vdd 0 up_lag20p upb_lag20p dn_lag20p dnb_lag20p switches
xdr_lead20p vdd 0 sref ref_lead20p driver
xdf_lead20p vdd 0 sfb_lead20p fb_lead20p driver
xlead20p vdd 0 en ref_lead20p fb_lead20p up_lead20p upb_lead20p dn_lead20p dnb_lead20p kq_pfd
xsw_lead20p vdd 0 up_lead20p upb_lead20p dn_lead20p dnb_lead20p switches
xdr_lag5p vdd 0 sref ref_lag5p driver
xdf_lag5p vdd 0 sfb_lag5p fb_lag5p driver
xlag5p vdd 0 en ref_lag5p fb_lag5p up_lag5p upb_lag5p dn_lag5p dnb_lag5p kq_pfd
xsw_lag5p vdd 0 up_lag5p upb_lag5p dn_lag5p dnb_lag5p switches
xdr_lead5p vdd 0 sref ref_lead5p driver
xdf_lead5p vdd 0 sfb_lead5p fb_lead5p driver
xlead5p vdd 0 en ref_lead5p fb_lead5p up_lead5p upb_lead5p dn_lead5p dnb_lead5p kq_pfd
xsw_lead5p vdd 0 up_lead5p upb_lead5p dn_lead5p dnb_lead5p switches
Vpower vdd vddz 0

.tran 2p 75n 0 5p


.control
run
let supply = vdd[0]
let half = supply/2

* ENABLE LOW
let en_low_activity = 0
meas tran peak max v(up_zero) from=0.5n to=27n
if peak > 0.1*supply
  let en_low_activity = 1
end
meas tran peak max v(dn_zero) from=0.5n to=27n
if peak > 0.1*supply
  let en_low_activity = 1
end
meas tran peak max v(up_lag1n) from=0.5n to=27n
if peak > 0.1*supply
  let en_low_activity = 1
end
meas tran peak max v(dn_lag1n) from=0.5n to=27n
if peak > 0.1*supply
  let en_low_activity = 1
end
meas tran peak max v(up_lead1n) from=0.5n to=27n
if peak > 0.1*supply
  let en_low_activity = 1
end
meas tran peak max v(dn_lead1n) from=0.5n to=27n
if peak > 0.1*supply
  let en_low_activity = 1
end
meas tran peak max v(up_lag20p) from=0.5n to=27n
if peak > 0.1*supply
  let en_low_activity = 1
end
meas tran peak max v(dn_lag20p) from=0.5n to=27n
if peak > 0.1*supply
  let en_low_activity = 1
end
meas tran peak max v(up_lead20p) from=0.5n to=27n
if peak > 0.1*supply
  let en_low_activity = 1
end
meas tran peak max v(dn_lead20p) from=0.5n to=27n
if peak > 0.1*supply
  let en_low_activity = 1
end
echo "en_low_activity = $&en_low_activity"

* WIDTHS IN THE SIXTH CYCLE
meas tran rise_up when v(up_zero)=half rise=1 td=51n
meas tran fall_up when v(up_zero)=half fall=1 td=51n
let width_up_zero = fall_up - rise_up
meas tran rise_dn when v(dn_zero)=half rise=1 td=51n
meas tran fall_dn when v(dn_zero)=half fall=1 td=51n
let width_dn_zero = fall_dn - rise_dn

meas tran rise_up when v(up_lag1n)=half rise=1 td=51n
meas tran fall_up when v(up_lag1n)=half fall=1 td=51n
let width_up_lag1n = fall_up - rise_up
meas tran rise_dn when v(dn_lag1n)=half rise=1 td=51n
meas tran fall_dn when v(dn_lag1n)=half fall=1 td=51n
let width_dn_lag1n = fall_dn - rise_dn

meas tran rise_up when v(up_lead1n)=half rise=1 td=51n
meas tran fall_up when v(up_lead1n)=half fall=1 td=51n
let width_up_lead1n = fall_up - rise_up
meas tran rise_dn when v(dn_lead1n)=half rise=1 td=51n
meas tran fall_dn when v(dn_lead1n)=half fall=1 td=51n
let width_dn_lead1n = fall_dn - rise_dn

meas tran rise_up when v(up_lag20p)=half rise=1 td=51n
meas tran fall_up when v(up_lag20p)=half fall=1 td=51n
let width_up_lag20p = fall_up - rise_up
meas tran rise_dn when v(dn_lag20p)=half rise=1 td=51n
meas tran fall_dn when v(dn_lag20p)=half fall=1 td=51n
let width_dn_lag20p = fall_dn - rise_dn

meas tran rise_up when v(up_lead20p)=half rise=1 td=51n
meas tran fall_up when v(up_lead20p)=half fall=1 td=51n
let width_up_lead20p = fall_up - rise_up
meas tran rise_dn when v(dn_lead20p)=half rise=1 td=51n
meas tran fall_dn when v(dn_lead20p)=half fall=1 td=51n
let width_dn_lead20p = fall_dn - rise_dn

meas tran rise_up when v(up_lag5p)=half rise=1 td=51n
meas tran fall_up when v(up_lag5p)=half fall=1 td=51n
let width_up_lag5p = fall_up - rise_up
meas tran rise_dn when v(dn_lag5p)=half rise=1 td=51n
meas tran fall_dn when v(dn_lag5p)=half fall=1 td=51n
let width_dn_lag5p = fall_dn - rise_dn

meas tran rise_up when v(up_lead5p)=half rise=1 td=51n
meas tran fall_up when v(up_lead5p)=half fall=1 td=51n
let width_up_lead5p = fall_up - rise_up
meas tran rise_dn when v(dn_lead5p)=half rise=1 td=51n
meas tran fall_dn when v(dn_lead5p)=half fall=1 td=51n
let width_dn_lead5p = fall_dn - rise_dn

let reset_pulse_ps = width_up_zero*1e12
if width_dn_zero < width_up_zero
  let reset_pulse_ps = width_dn_zero*1e12
end
echo "reset_pulse_ps = $&reset_pulse_ps"
let up_width_ns = width_up_lag1n*1e9
echo "up_width_ns = $&up_width_ns"
let dn_width_ns = width_dn_lead1n*1e9
echo "dn_width_ns = $&dn_width_ns"
let net_lag1n_ps = (width_up_lag1n - width_dn_lag1n)*1e12
echo "net_lag1n_ps = $&net_lag1n_ps"
let net_lead1n_ps = (width_up_lead1n - width_dn_lead1n)*1e12
echo "net_lead1n_ps = $&net_lead1n_ps"
let net_lag20p_ps = (width_up_lag20p - width_dn_lag20p)*1e12
echo "net_lag20p_ps = $&net_lag20p_ps"
let net_lead20p_ps = (width_up_lead20p - width_dn_lead20p)*1e12
echo "net_lead20p_ps = $&net_lead20p_ps"
let net_lag5p_ps = (width_up_lag5p - width_dn_lag5p)*1e12
echo "net_lag5p_ps = $&net_lag5p_ps"
let net_lead5p_ps = (width_up_lead5p - width_dn_lead5p)*1e12
echo "net_lead5p_ps = $&net_lead5p_ps"

* TRUE AGAINST COMPLEMENT AT ZERO ERROR
meas tran rise_up when v(up_zero)=half rise=1 td=51n
meas tran fall_upb when v(upb_zero)=half fall=1 td=51n
meas tran fall_up when v(up_zero)=half fall=1 td=51n
meas tran rise_upb when v(upb_zero)=half rise=1 td=51n
let skew_up_on_ps = (fall_upb - rise_up)*1e12
let skew_up_off_ps = (rise_upb - fall_up)*1e12
echo "skew_up_on_ps = $&skew_up_on_ps"
echo "skew_up_off_ps = $&skew_up_off_ps"
meas tran rise_dn when v(dn_zero)=half rise=1 td=51n
meas tran fall_dnb when v(dnb_zero)=half fall=1 td=51n
meas tran fall_dn when v(dn_zero)=half fall=1 td=51n
meas tran rise_dnb when v(dnb_zero)=half rise=1 td=51n
let skew_dn_on_ps = (fall_dnb - rise_dn)*1e12
let skew_dn_off_ps = (rise_dnb - fall_dn)*1e12
echo "skew_dn_on_ps = $&skew_dn_on_ps"
echo "skew_dn_off_ps = $&skew_dn_off_ps"

* POWER AT ZERO ERROR
meas tran ipower avg i(Vpower) from=32n to=72n
let power_100mhz_uw = ipower*supply*1e6
echo "power_100mhz_uw = $&power_100mhz_uw"
.endc

.end
