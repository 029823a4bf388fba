# frontend benches: three ngspice control-language traps met while writing them

1. Vectors made with `let` belong to the plot that was current; each `ac`/`tran` opens a new
   plot, so a loop counter or a result array made before the analysis is gone after it
   ("no such variable", "RHS invalid"). Fix: keep loop state and results in shell
   variables (`foreach code 0 1 ...`, `set prev = "$&bk"`) and compare with `if bk <= $prev`.
2. `set gmin = ...` (or any name of a simulator option) is taken as the option itself
   ("bad type given for option gmin"): loop variables need names that are no option.
3. `meas ac NAME min VEC from=A to=B` left out the last sweep point when B was the stop
   frequency: the return loss at 5 GHz (13.54 dB) read lower than the "worst" value over
   10 MHz to 5 GHz (13.92 dB). Fix: frontend_rl.sp takes `vecmin()` of the whole sweep,
   which includes both ends. Also: `>` inside `let` is read as a redirection, and `""` does
   not join a variable to following text in `echo`: put the variable at the end of a name.
