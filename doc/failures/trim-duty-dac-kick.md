# Duty DAC kicks the shared bias line

## What failed
In the ring-and-trim bench at ss the duty after trim read 51.07 to 51.11 %, above the 51 % limit, with
every duty code at 63. At fixed codes the reading still fell from run to run (51.42, 51.24 and 51.07 %),
while the duty trim bench, which starts each code from its own operating point, reached 47.7 % at code 63
with a 50 % input.

## Cause
A clear DAC bit switched its unit off. The unit (l=14, up to 188 um2 of gate for bit 5) then fell into
triode with its drain at vss, and a set bit pulled that drain back up to vbn. The gate charge of the units
moves with that swing and lands on the bias line, which the four duty trims share and which is held only
by the bias block's diode at 10 uA. A transient of four duty trims on that diode at ss, driven with a 53.6
% clock and stepped from code 32 to 63, showed the bias line jump by 65 mV and recover with a time
constant of about 100 ns. The trim output read 53.3 % just after the step and 52.6 % after 150 ns. The
bench moves the codes about every 20 ns, so it read a duty that had not settled.

## Fix
A clear bit now steers its unit's current to vdd through a second minimum switch, driven by a minimum
inverter on the code pin, instead of stopping it. A unit's drain then moves between vbn and about a
threshold below vdd instead of starting from vss, so the unit should stay out of triode. In the same
transient the bias line moved by less than 0.2 mV and the trim output read 52.67 % from the first cycle
after the step to 150 ns. The current into the pull-down diode is unchanged, but a clear bit's unit now
draws from vdd, so each trim takes up to 63 units of about 0.2 uA (code 0) more than before.

At ss the ring-and-trim bench now ends at duty codes 59 with the duty at 50.02 to 50.04 %, and the reading
holds to within 0.05 % between the last two runs at the same codes.

## Run
A transient of the duty cell alone at ss (four instances on a 10 uA source into a copy of the bias block's
output diode, a code step at 20 ns, 300 ns before and 160 ns after). The ring-and-trim bench at ss,
nominal.
