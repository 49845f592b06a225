* ----------------------------------------------------------------------------
* gc_rectp.sp -- hv PMOS output rectifier
* ----------------------------------------------------------------------------

.subckt gc_rectp VX GP VOUT

* power path metal
* same comb as the switch, 0.28 mm square array
rdrain  VX     drain  3.5m  $ metal
rsource source VOUT   3.5m  $ metal

* 48 mm gives 0.6 mW conduction and 1.2 mW gate drive at 1.3 M releases/s,
* 0.1 mW above the optimum near 33 mm. The gc_zcdp trip replica copies its
* L and 10 um fingers, so change both together. Written as m copies of the
* two-finger cell because the kit's well resistance does not scale with ng.
xrect drain GP source VOUT   sg13_hv_pmos w=20u l=0.5u ng=2 m=2400

.ends gc_rectp
