# Whole-core operating point at ss with the chopped mux

## What failed
In the CI run of commit 80bc745 the loop bench at ss stalled on its first pre-run. Dynamic gmin stepping, true gmin stepping and source stepping all failed on the whole core's operating point, and the transient operating point had not converged after 47 minutes, when the run was stopped. tt and ff went through.

## Cause
The monitor mux that exchanges a and b with chop is the cause. The same ss deck converged by true gmin stepping with the mux taken out, and with the earlier mux in its place. The node inside the mux that holds the stepping back was not found. The mux alone, idle at ss, solves its operating point directly.

## Fix
The loop bench's start state, which solves the bias, pump, hold and oscillator at the preset and hands their nodes to the core as `.nodeset`, now solves the idle mux too, on the converters' outputs, and hands its nodes over as well. With node sets taken from an idle operating point of the mux alone, the stalled ss pre-run deck converged by true gmin stepping.

## Run
The CI run's ss pre-run deck, run alone with the kit's start-up file: as it was (stepping failed), with more gmin and source steps (failed), with the ring's Q pair started apart (failed), without the mux (converged), with the earlier mux (converged), and with the mux's node sets (converged). With the change, `signoff sim signoff/keaquad.toml loop --corner ss --samples 0 -j 1` got through the first pre-run's operating point by true gmin stepping. It locked with a residual of 8.75 ps, 8.13 mW and model_error_pct 23.2 %.

## Again with the pump reference
With the pump reference in kq_bias (commit 25bf860 and later) the loop bench at ss stalled the same way on its
first pre-run: every stepping failed and the transient operating point had not converged after 32 minutes,
when the run was stopped. tt and ff went through by true gmin stepping. The pre-run deck, run alone at ss with
the kit's start-up file and the netlists of 526c90e, failed with more gmin and source steps, without the
bias's node sets, with the pump's and hold's node sets added, with smaller ring kicks and with the ring's
node sets taken out. It converged by true gmin stepping without the ring's .ic and, with the .ic kept, with
the mux's node sets taken out. The mux's nodes come from the start state with the ring at its symmetric
point, where the .ic holds the ring apart, so they no longer suit the deck. The start state no longer solves
the mux. The same deck without the mux's node sets converged by true gmin stepping at tt, ss and ff.
