* ----------------------------------------------------------------------------
* loop.inc -- coupled coils, pads, output and load
* ----------------------------------------------------------------------------
* Shared by the whole-circuit benches. The deck drives vdd12 (the control
* rail at the pad side of its meter), joins vxsm to vxsg and sets tx_start.

.param period      = {1/6.78e6}
.param rload       = {vset/iload}
.param range_level = {vset > 2.5 ? vdd : 0}

* Transmitter and coupled coils
vtx    tx    0     pulse({-vtx} {vtx} {tx_start} 2n 2n {period/2-2n} {period})
rtx    tx    t1    0.5
l1     t1    t2    950n
r1     t2    t3    0.81
c1     t3    0     580p

l2     0     r2a   950n
r2     r2a   term  0.81
c2     term  loopx 580p
vil    loopx vx    0
k12    l1    l2    {k}

* VX sense line with 1 Ohm of bond wire
vmxs   vx    vxsm  0
rxs    vxsg  vxs   1

* Output pad, capacitor and load
vmout  voutp vout  0
vmctl  vout  vctl  0
vmdrv  vout  vdrv  0
cout   vout  cesr  1u
resr   cesr  0     5m
vmload vout  vload 0
rload  vload 0     {rload}

* Reference and range
vm12   vdd12 vdd12p 0
vrefs  refs  0     {vref}
rref   refs  vrefp 10k
vrange rngin 0     {range_level}
xrange rngp  rngin vdd12 0 sg13g2_buf_1

xdut   vx vxs voutp vctl vdrv 0 vdd12p vrefp rngp gc_top
