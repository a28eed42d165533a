* SOLVER
* gear, tight tolerances (docs/failures.md: looser ones stop with "timestep too small"
* at latch flips and the first VM conduction); pivtol 1e-15 lets the sparse solver keep its
* pivots where the cold corner's nA branches make them small (the default 1e-13 forces
* reorderings whose fill-in made an ss_cold run 2.5x slower than tt).
.option method=gear reltol=2e-4 abstol=1e-15 chgtol=1e-16 pivtol=1e-15
