# PFD and pump runs aligned to the divider's first edge

## What failed
With the reference aligned to fb's first edge out of the operating point, every run of the PFD and pump
transfer landed fb 4.47 ps later than its error asked (tt), and the charges at the labelled errors moved
by 4.9 ps of Icp. The check on the alignment (5 ps on the first error) let it pass.

## Cause
`kq_div` leaves its operating point in a state whose first fb edge comes 4.48 ps early against the
sequence that follows, and every later edge is exactly a reference period after the one before.

## Fix
`pump.divider_start` aligns the reference to the sequence from fb's second edge on, so the first run lasts
two fb periods. The alignment then read -0.012 ps at tt.
