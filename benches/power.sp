* power -- on-resistance and gate charge of gc_swn and gc_rectp

.param vgate=3.0

* ----------------------------------------------------------------------------
* On-resistance at 0.2 A
* ----------------------------------------------------------------------------

xswr  nvx ngate 0 gc_swn
vgn   ngate 0 dc {vgate}
iswr  0 nvx dc 0.2

xrpr  pvx pgate pout gc_rectp
vpout pout 0 dc {vgate}
vgp   pgate 0 dc 0
iprr  pvx pout dc 0.2

* ----------------------------------------------------------------------------
* Gate charge, 50 Ohm gate drive stepped over the whole swing
* ----------------------------------------------------------------------------
* Drains sit where they are when each gate moves in operation: VX at 0 V
* for the switch (zero-voltage turn-on) and VX at VOUT for the rectifier.

xswq  qnvx qngate 0 gc_swn
vqnvx qnvx 0 dc 0
vqn   qndrv 0 pulse(0 {vgate} 1n 200p 200p 1u 2u)
rqn   qndrv qngate 50

xrpq  qpvx qpgate qpout gc_rectp
vqpo  qpout 0 dc {vgate}
vqpvx qpvx 0 dc {vgate}
vqp   qpdrv 0 pulse({vgate} 0 1n 200p 200p 1u 2u)
rqp   qpdrv qpgate 50

.control
set num_threads=1
option method=gear reltol=1e-4
save nvx pvx pout qngate qpgate vqn#branch vqp#branch

foreach vg 3.0 2.0
  if $vg = 3.0
    set tag = ""
  else
    set tag = "_2v0"
  end
  alterparam vgate=$vg
  reset

  op
  let swn_ron_mohm = v(nvx)/0.2*1e3
  let rectp_ron_mohm = (v(pout)-v(pvx))/0.2*1e3
  echo "swn_ron{$tag}_mohm = $&swn_ron_mohm"
  echo "rectp_ron{$tag}_mohm = $&rectp_ron_mohm"

  tran 50p 250n
  let qn = integ(-vqn#branch)
  let qp = integ(vqp#branch)
  meas tran vqnend find v(qngate) at=250n
  meas tran vqpend find v(qpgate) at=250n
  let swn_qg_nc = qn[length(qn)-1]*1e9
  let rectp_qg_nc = qp[length(qp)-1]*1e9
  echo "swn_qg{$tag}_nc = $&swn_qg_nc"
  echo "rectp_qg{$tag}_nc = $&rectp_qg_nc"
end
.endc

.end
