* zcdp_tail -- rectifier comparator and driver on a current ramp, tail report against turn-off lead

* ----------------------------------------------------------------------------
* Releases
* ----------------------------------------------------------------------------
* 36 releases, 200 ns apart, at trim codes 16 to 51 in turn. In each,
* 0.5 A flows through the closed switch, the switch opens, and the loop
* current falls at 20 mA/ns through zero 25 ns later to -0.3 A. The switch
* closes again 48 ns after the opening, once VX has been on its body diode
* for about 20 ns, and the current ramps back to 0.5 A before the next
* release. The circuit closes it after the ZC fall; closing first keeps the
* solver off the diode at the ZC edge, where runs stopped with 'timestep too
* small', and the tail is long over by then. A code step moves the trip by
* about 16 mA, or the turn-off by about 0.6 to 0.8 ns, and the codes cover
* leads of -2 to about 8 ns in both ranges at tt and ss_cold.
.param slope   = 20e6
.param t_first = 400n
.param t_rel   = 200n
.param first   = 16
.param count   = 36
.param t_stop  = {t_first + count*t_rel + 100n}
iloop  0     vx    pulse(0.5 -0.3 {t_first} {0.8/slope} {0.8/slope} {100n - 0.8/slope} {t_rel})

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd12  vdd12 0     {vdd}
vout   vouts 0     {vset}
rout   vouts vout  10m
vmctl  vout  vctl  0
vmxs   vx    vxs   0
vrefb  refb  0     1.0
rrefb  refb  vref  10k
xbias  vdd12 0     vref  ready ibzn  ibzp ibdly ibvc gc_bias
vibzn  vdd12 ibzn  0
vibdly vdd12 ibdly 0
vibvc  vdd12 ibvc  0
cready ready 0     10f  $ wire

* ----------------------------------------------------------------------------
* Logic inputs, through kit buffers
* ----------------------------------------------------------------------------
* ZC rises a quarter period before each opening and falls 60 ns after it,
* once VX is below zero. The code counts up by one 80 ns after each opening,
* after the capture at the ZC fall. Bit j starts at its value in the first
* code and toggles every 2^j releases, first after release n_j - 1.
.param t_code = {t_first + 80n}
.param edge   = 0.3n
.param b0 = {first - 2*floor(first/2)}
.param b1 = {floor(first/2) - 2*floor(first/4)}
.param b2 = {floor(first/4) - 2*floor(first/8)}
.param b3 = {floor(first/8) - 2*floor(first/16)}
.param b4 = {floor(first/16) - 2*floor(first/32)}
.param b5 = {floor(first/32) - 2*floor(first/64)}
.param n1 = {2 - (first - 2*floor(first/2))}
.param n2 = {4 - (first - 4*floor(first/4))}
.param n3 = {8 - (first - 8*floor(first/8))}
.param n4 = {16 - (first - 16*floor(first/16))}
.param n5 = {32 - (first - 32*floor(first/32))}
vszc   szc   0     pulse(0 {vdd} {t_first - 37n} {edge} {edge} {97n - edge} {t_rel})
xbzc   zc    szc   vdd12 0     sg13g2_buf_1
vspen  spen  0     {vdd}
xbpen  pen   spen  vdd12 0     sg13g2_buf_1
vst0   st0   0     pulse({b0*vdd} {(1-b0)*vdd} {t_code}                  {edge} {edge} {1*t_rel - edge}  {2*t_rel})
vst1   st1   0     pulse({b1*vdd} {(1-b1)*vdd} {t_code + (n1-1)*t_rel}   {edge} {edge} {2*t_rel - edge}  {4*t_rel})
vst2   st2   0     pulse({b2*vdd} {(1-b2)*vdd} {t_code + (n2-1)*t_rel}   {edge} {edge} {4*t_rel - edge}  {8*t_rel})
vst3   st3   0     pulse({b3*vdd} {(1-b3)*vdd} {t_code + (n3-1)*t_rel}   {edge} {edge} {8*t_rel - edge}  {16*t_rel})
vst4   st4   0     pulse({b4*vdd} {(1-b4)*vdd} {t_code + (n4-1)*t_rel}   {edge} {edge} {16*t_rel - edge} {32*t_rel})
vst5   st5   0     pulse({b5*vdd} {(1-b5)*vdd} {t_code + (n5-1)*t_rel}   {edge} {edge} {32*t_rel - edge} {64*t_rel})
xbt0   trim0 st0   vdd12 0     sg13g2_buf_1
xbt1   trim1 st1   vdd12 0     sg13g2_buf_1
xbt2   trim2 st2   vdd12 0     sg13g2_buf_1
xbt3   trim3 st3   vdd12 0     sg13g2_buf_1
xbt4   trim4 st4   vdd12 0     sg13g2_buf_1
xbt5   trim5 st5   vdd12 0     sg13g2_buf_1

* Switch gate from its driver's supply, 2 ns edges, through 2 Ohm
vsgn   sgn   0     pulse({vset} 0 {t_first - 2n} 2n 2n 48n {t_rel})
rgn    sgn   gn    2

* ----------------------------------------------------------------------------
* Power stage, comparator and driver
* ----------------------------------------------------------------------------
xswn   vx    gn    0     gc_swn
xrectp vx    gp    voutp gc_rectp
vmrect voutp vout  0
cvx    vx    0     2p   $ wire, pad and bond; the power devices bring VX to about 55 pF
xzcdp  vxs   vctl  gp    pon   trim0 trim1 trim2 trim3 trim4 trim5 ibzp vdd12 0 gc_zcdp
xdrvp  pon   pen   zc    gn    gp    done  tail  vdd12 vctl vout 0 gc_drvp
xbdone done_seq done vdd12 0   sg13g2_buf_1
xbtail tail_seq tail vdd12 0   sg13g2_buf_1
cdone  done  0     10f  $ wire
ctail  tail  0     10f  $ wire

.csparam t_first = {t_first}
.csparam first   = {first}
.csparam t_stop  = {t_stop}
.csparam t_rel   = {t_rel}
.csparam count   = {count}
.csparam slope   = {slope}
* rshunt ties every node to ground through 1 TOhm, and steps are held to
* 0.25 ns. Without them runs stopped with 'timestep too small' at VX.
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(vx) v(vout) v(gp) v(pon) v(zc) v(done) v(tail) v(vdd12)
tran 20p $&t_stop 0 0.25n

* A transient that stopped early prints no figure
if time[length(time) - 1] lt t_stop - 1n
  echo "transient stopped early"
  quit 1
end

* ----------------------------------------------------------------------------
* Each release: lead, gate pulses, DONE and TAIL
* ----------------------------------------------------------------------------
* The lead is the current zero less the time at which VOUT - GP falls
* through 0.7 V; positive is ahead of the zero. DONE and TAIL are read at
* the next ZC rise.
let drive = v(vout) - v(gp)
let on = drive gt 0.7
let last = length(on) - 1
let before = last - 1
let rises = (on[1,$&last] - on[0,$&before]) gt 0.5
let when = time[1,$&last]
let half = v(vdd12)[0]/2
let lead = vector(count)
let pulses = vector(count)
let dones = vector(count)
let tails = vector(count)

let k = 0
while k < count
  let t_open = t_first + k*t_rel
  let t_start = t_open - 20e-9
  let t_end = t_open + 150e-9
  let t_read = t_open + t_rel - 36.5e-9
  let window = (when gt t_start) and (when lt t_end)
  let pulses[k] = mean(rises*window)*length(rises)
  unlet t_off
  meas tran t_off when drive=0.7 fall=1 from=$&t_start to=$&t_end
  let lead[k] = (t_open + 0.5/slope - t_off)*1e9
  unlet done_at
  unlet tail_at
  meas tran done_at find v(done) at=$&t_read
  meas tran tail_at find v(tail) at=$&t_read
  let dones[k] = done_at gt half
  let tails[k] = tail_at gt half
  let code = first + k
  let lead_k = lead[k]
  let pulses_k = pulses[k]
  let done_k = dones[k]
  let tail_k = tails[k]
  echo "code $&code: lead $&lead_k ns, gp pulses $&pulses_k, done $&done_k, tail $&tail_k"
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Cases: the release nearest each lead
* ----------------------------------------------------------------------------
* The names carry the target lead; m2 is 2 ns late.
foreach target 8 3 1 0 -2
  let miss = abs(lead - $target)
  let best = 0
  let k = 1
  while k < count
    if miss[k] lt miss[best]
      let best = k
    end
    let k = k + 1
  end
  set name = $target
  if $target = -2
    set name = m2
  end
  let reached = lead[best]
  let pulse_count = pulses[best]
  let done_bit = dones[best]
  let tail_bit = tails[best]
  let code = first + best
  echo "lead_{$name}_ns = $&reached"
  echo "lead_{$name}_code = $&code"
  echo "lead_{$name}_gp_pulses = $&pulse_count"
  echo "lead_{$name}_done = $&done_bit"
  echo "lead_{$name}_tail = $&tail_bit"
end

* Every release turns the rectifier on exactly once
let gp_pulses_min = vecmin(pulses)
let gp_pulses_max = vecmax(pulses)
echo "gp_pulses_min = $&gp_pulses_min"
echo "gp_pulses_max = $&gp_pulses_max"
.endc
.end
