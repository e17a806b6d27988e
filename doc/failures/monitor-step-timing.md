# Monitor bench timed trim steps on unlike runs

## What failed
The CI run of commit c3efade read a largest skew trim step of 0.671 deg at ss against a limit of 0.6 deg, while the trim bench reads 0.54 deg for the same cell at ss. The step into code 64 carried most of it.

## Cause
The monitor bench took each code's chain delay from whichever run had measured that code first. Codes that the skew-0 search visits (64, 32, 96 and the other major codes) came from decision runs, which time the edges of three source cycles, and their neighbours from shorter runs that time one or two. The first edges after the start come up to 1.3 ps early at ss, because the duty trim's output has not settled yet, so a step between a decision-run code and a short-run code carried up to 0.79 ps that the trim does not make. At code 64 at ss the decision run read 1153.739 ps and a short run 1152.947 ps, and timed alike the step into 64 was 1.54 ps instead of 2.33 ps (0.671 deg). The bench's 20 ps time step moved single steps by up to another 1 ps.

## Fix
Every delay of the step table and of the fall-to-rise ratio now comes from a run of its own at that code, which times source cycles 3 and 4 with a 5 ps time step (`Monitor.delay` and `cycle_delay` in `bench/monitor.py`). The skew trim cell is unchanged.

A skew trim with four loaded stages and identical two-finger load modules was also drawn and run. It read a largest step of 0.530 deg at ss in the trim bench and 0.500 deg in the monitor bench, with a range of 62.5 deg at ss against 54.3. In the same monitor run the Ib to Qb and Qb to I pairs read -4.90 and +2.91 deg against their spacing and the fitted spacing gain came out at -1.5 mV/deg, which was not explained in time, and the cell had twice the devices, which doubled the monitor bench's time. It was not taken.

## Run
`signoff sim signoff/keaquad.toml monitor --corner ss --samples 0 -j 1` with the new timing, the current skew trim and the mux that exchanges a and b with chop: largest step 0.526 deg, fall-to-rise ratio 1.092, reading errors -0.73 to -0.02 deg at -10, 0 and +10 deg. The four-stage cell's figures are from `signoff sim bench/blocks.toml trim` at tt, ss and ff and the same monitor bench command at ss.
