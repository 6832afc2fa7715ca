* Wire load on every net at the specification's estimate of 0.15 fF for a local net, for
* make single-loads, which records how each margin moves when the load is doubled.
.param cwire=0.15f
