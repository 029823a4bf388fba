# dfe_loop bench: the transient crawled at the fast corner with the trapezoidal rule

**What failed.** At the fast corner the dfe_loop transient advanced about 2 ps of simulated time
in 75 s of CPU (a 2.5 ns run would have taken hours); tt and slow ran their 2.5 ns in about 7
minutes each. Nothing in the circuit was moving: the largest node excursion over the first 8 ps
was 2e-8 V, and a limit on the time step (0.15 ps) did not help.

**Cause.** The time step was held tiny by the trapezoidal rule's own ringing on a stiff node (a
numerical effect, not a circuit oscillation): the same deck with `method=gear` ran the first
20 ps in about 10 s.

**Fix.** The deck sets `option method=gear` at every corner (as latin_sw does). The figures of
dfe_loop quoted in the cells' comments are from the gear runs.
