* turnoff -- trimmed rectifier turn-off chain against its current zero, at vset

* ----------------------------------------------------------------------------
* Releases
* ----------------------------------------------------------------------------
* Every loop cycle the current rises through the closed switch to 0.5 A, the
* switch opens at the peak, and the current falls at 20 mA/ns (the slope at
* the zero in the whole circuit) through zero 25 ns later, to -0.3 A. zc
* rises at the rising zero and falls 12 ns after the falling one, and the
* switch closes 3 ns after that. gc_seq runs the trim on every turn-off, as
* in the guarded start, so the code settles before the last releases, which
* are the ones judged. The chain is the product's own: gc_bias, gc_swn,
* gc_rectp, gc_zcdp, gc_drvp and gc_seq.
.param period   = {1/6.78e6}
.param slope    = 20e6
.param t_first  = 3u
.param t_open   = {period/4}
.param t_zero   = {t_open + 0.5/slope}
.param t_zcfall = {t_zero + 12n}
.param cycles   = 40
.param judged   = 8

vwave  wave  0     pwl(0 0 {0.1*period} 0.294 {0.2*period} 0.476 {t_open} 0.5
+                      {t_zero + 0.3/slope} -0.3 {t_zcfall + 5n} -0.3 {period} 0 r=0 td={t_first})
gloop  0     vx    wave  0     1

* ----------------------------------------------------------------------------
* Supplies, bias and logic inputs
* ----------------------------------------------------------------------------
vsup   sup   0     pwl(0 0 1u {vdd})
rsup   sup   vdd12 1
csup   vdd12 0     100n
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
cready ready 0     20f  $ wire

vszc   szc   0     pwl(0 0 0.3n {vdd} {t_zcfall} {vdd} {t_zcfall + 0.3n} 0 {period} 0 r=0 td={t_first})
xbzc   zc    szc   vdd12 0     sg13g2_buf_1
vslow  slow  0     {vdd}
xblow  low   slow  vdd12 0     sg13g2_buf_1

* Switch gate from its driver's supply, 2 ns edges, through 2 Ohm
vsgn   sgn   0     pwl(0 {vset} {t_open - 2n} {vset} {t_open} 0 {t_zcfall + 3n} 0 {t_zcfall + 5n} {vset}
+                      {period} {vset} r=0 td={t_first})
rgn    sgn   gn    2

* ----------------------------------------------------------------------------
* Power stage, comparator, driver and sequencer
* ----------------------------------------------------------------------------
xswn   vx    gn    0     gc_swn
xrectp vx    gp    voutp gc_rectp
vmrect voutp vout  0
cvx    vx    0     2p  $ wire, pad and bond of VX
xzcdp  vxs   vctl  gp    pon   trim0 trim1 trim2 trim3 trim4 trim5 ibzp vdd12 0 gc_zcdp
xdrvp  pon   pen   zc    gn    gp    done  tail  vdd12 vctl vout 0 gc_drvp

xinzc   seq_zc    zc    vdd12 0 sg13g2_buf_1
xinlow  seq_low   low   vdd12 0 sg13g2_buf_1
xinrdy  seq_ready ready vdd12 0 sg13g2_buf_1
xindone seq_done  done  vdd12 0 sg13g2_buf_1
xintail seq_tail  tail  vdd12 0 sg13g2_buf_1
aseqin  [seq_ready seq_low seq_zc seq_done seq_tail] [d_ready d_low d_zc d_done d_tail] seq_adc
aseq    [d_ready d_low d_zc d_done d_tail]
+       [d_pen d_active d_arm d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] seq_logic
aseqout [d_pen d_active d_arm d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+       [seq_pen seq_active seq_arm seq_t5 seq_t4 seq_t3 seq_t2 seq_t1 seq_t0] seq_dac
xoutpen pen   seq_pen vdd12 0 sg13g2_buf_1
xoutt5  trim5 seq_t5  vdd12 0 sg13g2_buf_1
xoutt4  trim4 seq_t4  vdd12 0 sg13g2_buf_1
xoutt3  trim3 seq_t3  vdd12 0 sg13g2_buf_1
xoutt2  trim2 seq_t2  vdd12 0 sg13g2_buf_1
xoutt1  trim1 seq_t1  vdd12 0 sg13g2_buf_1
xoutt0  trim0 seq_t0  vdd12 0 sg13g2_buf_1
.model seq_adc   adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model seq_logic d_cosim(simulation="$ROOT/build/cosim/gc_seq.so" delay=0.4n)
.model seq_dac   dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)

.csparam period = {period}
.csparam t_first = {t_first}
.csparam t_open = {t_open}
.csparam t_zero = {t_zero}
.csparam cycles = {cycles}
.csparam judged = {judged}
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vx) v(vout) v(gp) v(pon) v(tail) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vmrect)
let stop = t_first + cycles*period
tran 50p $&stop 0 0.5n

let drive = v(vout) - v(gp)
let code = (v(trim0) gt 0.6) + 2*(v(trim1) gt 0.6) + 4*(v(trim2) gt 0.6)
+        + 8*(v(trim3) gt 0.6) + 16*(v(trim4) gt 0.6) + 32*(v(trim5) gt 0.6)

* Turn-off of each judged release: PMOS gate drive falls through 0.7 V
let n = cycles - judged
while n < cycles
  let opened = t_first + n*period + t_open
  let zero = t_first + n*period + t_zero
  unlet t_off
  meas tran t_off when drive=0.7 fall=1 td=$&opened
  let off_ns = (t_off - zero)*1e9
  echo "rectifier_off_ns = $&off_ns"
  unlet code_then
  meas tran code_then find code at=$&opened
  echo "trim_code = $&code_then"
  let n = n + 1
end

* Reverse charge out of VOUT while the gate is on, over the judged releases
let from = t_first + (cycles - judged)*period
let on = drive gt 0.7
let reverse = (i(vmrect) lt 0) * on * (-i(vmrect))
meas tran q_rev integ reverse from=$&from to=$&stop
let q_rev_nc = q_rev * 1e9 / judged
echo "reverse_charge_nc = $&q_rev_nc"
.endc
.end
