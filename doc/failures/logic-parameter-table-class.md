# Parameter reader as a class

## What failed
To compile the parameter file reader of `kq_params` once in Verilator, we moved its tables and its reader
into a class with one instance in the package. Icarus 13 crashed with a segmentation fault while compiling
the models. With `this.find` in place of `find` it compiled, but the model then stopped at time 0 because
`vdd_v` was missing from a file that holds it.

## Cause
A class method that calls another method of its class without `this` crashes Icarus's compiler. With `this`,
the look-up did not find a name that the file holds, and in a smaller case `$value$plusargs` into a class
property failed at run time. We did not look further into Icarus's class support.

## Fix
The reader stays a package function, and each look-up calls it once instead of two or three times (see the
note “Logic bench wall time”). Verilator's `no_inline_task` is no way out either, because Verilator does not
allow a function that is not inlined to use the package's variables.

## Run
Icarus 13.0 and Verilator 5.046 on the loop testbench and on a small package with one class, in scratch
folders, at 7a6fb6d.
