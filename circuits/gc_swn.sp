* ----------------------------------------------------------------------------
* gc_swn.sp -- hv NMOS low-side switch
* ----------------------------------------------------------------------------

.subckt gc_swn VX GN VSS

* power path metal
* TopMetal1 and TopMetal2 combs over a 0.37 mm square array, about
* 0.5 square at 7 mOhm/sq on each side, plus via stacks
rdrain  VX    drain  3.5m  $ metal
rsource source VSS   3.5m  $ metal

* 92 mm sits at the loss optimum of 0.12 A^2 conduction against the gate
* charge at 1.3 M releases/s (about 21 mOhm channel, 0.69 nC). The kit gives
* one instance the bulk resistance of a single finger whatever its ng, which
* held the channel on for 10 ns after its gate fell, so the array is written
* as m copies of the drawn two-finger cell, each with its own tap.
xswitch drain GN source VSS sg13_hv_nmos w=20u l=0.6u ng=2 m=4600

.ends gc_swn
