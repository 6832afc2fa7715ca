* Wire load on every net, doubled from the specification's 0.15 fF estimate: with no layout
* of the analog blocks, the doubled load stands in for it. This is the state signoff judges.
* Each net carries it once at its driver, and nets that run across a block or between blocks
* carry it more than once (doc/margins.rst, Nets with more than one wire load).
.param cwire=0.30f
