* sense.sp  sense amplifiers and sense-enable driver
* =============================================================================
* sense.sp  rom_sedrv driving sixteen rom_sense
* =============================================================================

.param ratio  = 0.70
.param vref0  = {ratio*vdd}
.param step   = 0.10
.param dlhi   = {vref0+step}
.param dllo   = {vref0-step}
.param dlzero = 0.30

* supply
Vdd  vdd 0 {vdd}
Vss  vss 0 0

* clock pin and read enable
* CLK falls at 4 ns in every 8 ns cycle. RDENB is a stdcell output, so its
* edges are 100 ps, and it rises 0.8 ns after the clock falls (td).
Vclk  clk_pin 0   PULSE(0 {vdd} 0 50p 50p 3.95n 8n)
Rclk  clk_pin clk 50
Vrd   rd_pin  0   PULSE({vdd} 0 0.6n 100p 100p 4.1n 8n)
Rrd   rd_pin  rdenb 50

* sense-enable driver and wire
Xdrv  clk rdenb se vdd vss rom_sedrv
Xcse  se vss cparasitic C=40f

* reference: 3 kohm string tap with 5 pF decoupling
Vvr   vref_src 0 {vref0}
Xrvr  vref_src vref vss rppd w=0.5u l=5.57u m=1 b=0
Xcvr  vref vss cap_cmim w=57.7u l=57.7u m=1

* data lines
* Every line returns to VDD while SE is low, as DL does through the mux.
* DL1 reads +-+- at 100 mV, DL2 the inverse, DL3 full levels ++--.
Vdl1  dl1_src 0 PWL(0 {vdd} 0.3n {vdd} 0.35n {dlhi} 6n {dlhi} 6.05n {vdd}
+                  8.3n {vdd} 8.35n {dllo} 14n {dllo} 14.05n {vdd}
+                  16.3n {vdd} 16.35n {dlhi} 22n {dlhi} 22.05n {vdd}
+                  24.3n {vdd} 24.35n {dllo} 30n {dllo} 30.05n {vdd})
Vdl2  dl2_src 0 PWL(0 {vdd} 0.3n {vdd} 0.35n {dllo} 6n {dllo} 6.05n {vdd}
+                  8.3n {vdd} 8.35n {dlhi} 14n {dlhi} 14.05n {vdd}
+                  16.3n {vdd} 16.35n {dllo} 22n {dllo} 22.05n {vdd}
+                  24.3n {vdd} 24.35n {dlhi} 30n {dlhi} 30.05n {vdd})
Vdl3  dl3_src 0 PWL(0 {vdd} 16.3n {vdd} 16.35n {dlzero} 22n {dlzero} 22.05n {vdd}
+                  24.3n {vdd} 24.35n {dlzero} 30n {dlzero} 30.05n {vdd})
Rdl1  dl1_src dl1 50
Rdl2  dl2_src dl2 50
Rdl3  dl3_src dl3 50

* sense amplifiers
Xsa1   dl1 vref se q1  vdd vss rom_sense
Xsa2   dl2 vref se q2  vdd vss rom_sense
Xsa3   dl3 vref se q3  vdd vss rom_sense
Xsa4   dl3 vref se q4  vdd vss rom_sense
Xsa5   dl3 vref se q5  vdd vss rom_sense
Xsa6   dl3 vref se q6  vdd vss rom_sense
Xsa7   dl3 vref se q7  vdd vss rom_sense
Xsa8   dl3 vref se q8  vdd vss rom_sense
Xsa9   dl3 vref se q9  vdd vss rom_sense
Xsa10  dl3 vref se q10 vdd vss rom_sense
Xsa11  dl3 vref se q11 vdd vss rom_sense
Xsa12  dl3 vref se q12 vdd vss rom_sense
Xsa13  dl3 vref se q13 vdd vss rom_sense
Xsa14  dl3 vref se q14 vdd vss rom_sense
Xsa15  dl3 vref se q15 vdd vss rom_sense
Xsa16  dl3 vref se q16 vdd vss rom_sense

* output loads
Xcq1   q1  vss cparasitic C=20f
Xcq2   q2  vss cparasitic C=20f
Xcq3   q3  vss cparasitic C=20f
Xcq4   q4  vss cparasitic C=20f
Xcq5   q5  vss cparasitic C=20f
Xcq6   q6  vss cparasitic C=20f
Xcq7   q7  vss cparasitic C=20f
Xcq8   q8  vss cparasitic C=20f
Xcq9   q9  vss cparasitic C=20f
Xcq10  q10 vss cparasitic C=20f
Xcq11  q11 vss cparasitic C=20f
Xcq12  q12 vss cparasitic C=20f
Xcq13  q13 vss cparasitic C=20f
Xcq14  q14 vss cparasitic C=20f
Xcq15  q15 vss cparasitic C=20f
Xcq16  q16 vss cparasitic C=20f

* latch start
* Each SR latch starts opposite to its first result, so the first decision
* must flip it, and none starts from the metastable point.
.ic v(xsa1.qi)=0  v(xsa1.qb)=1  v(xsa2.qi)=1  v(xsa2.qb)=0
.ic v(xsa3.qi)=0  v(xsa3.qb)=1  v(xsa4.qi)=0  v(xsa4.qb)=1
.ic v(xsa5.qi)=0  v(xsa5.qb)=1  v(xsa6.qi)=0  v(xsa6.qb)=1
.ic v(xsa7.qi)=0  v(xsa7.qb)=1  v(xsa8.qi)=0  v(xsa8.qb)=1
.ic v(xsa9.qi)=0  v(xsa9.qb)=1  v(xsa10.qi)=0 v(xsa10.qb)=1
.ic v(xsa11.qi)=0 v(xsa11.qb)=1 v(xsa12.qi)=0 v(xsa12.qb)=1
.ic v(xsa13.qi)=0 v(xsa13.qb)=1 v(xsa14.qi)=0 v(xsa14.qb)=1
.ic v(xsa15.qi)=0 v(xsa15.qb)=1 v(xsa16.qi)=0 v(xsa16.qb)=1

.option method=gear reltol=1e-4
.tran 5p 36n

.control
set num_threads=1
save clk se vref vdd q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ xsa1.xa xsa1.xb xsa2.xa xsa2.xb
run

let supply   = mean(v(vdd))
let half     = supply/2
let se_worst = 0
let dec_worst = 0
let split_worst = 0
let kick_worst = 0

* timing per cycle
let k = 0
while k < 4
  let tf = 3.5e-9 + k*8e-9
  meas tran tse  trig v(clk) val=$&half td=$&tf fall=1 targ v(se) val=$&half td=$&tf rise=1
  meas tran tq1  trig v(se) val=$&half td=$&tf rise=1 targ v(q1) val=$&half td=$&tf cross=1
  meas tran tq2  trig v(se) val=$&half td=$&tf rise=1 targ v(q2) val=$&half td=$&tf cross=1
  if k = 0 or k = 2
    meas tran ts1 trig v(se) val=$&half td=$&tf rise=1 targ v(xsa1.xa) val=$&half td=$&tf fall=1
    meas tran ts2 trig v(se) val=$&half td=$&tf rise=1 targ v(xsa2.xb) val=$&half td=$&tf fall=1
  else
    meas tran ts1 trig v(se) val=$&half td=$&tf rise=1 targ v(xsa1.xb) val=$&half td=$&tf fall=1
    meas tran ts2 trig v(se) val=$&half td=$&tf rise=1 targ v(xsa2.xa) val=$&half td=$&tf fall=1
  end
  meas tran tup when v(se)=$&half td=$&tf rise=1
  let tend = tup + 1e-9
  meas tran vbefore find v(vref) at=$&tup
  meas tran vlow min v(vref) from=$&tup to=$&tend
  let se_worst    = max(se_worst, tse)
  let dec_worst   = max(dec_worst, max(tq1, tq2))
  let split_worst = max(split_worst, max(ts1, ts2))
  let kick_worst  = max(kick_worst, vbefore - vlow)
  let k = k + 1
end

* results held until the next sense enable
let expect1 = vector(4)
let expect1[0] = 1
let expect1[1] = 0
let expect1[2] = 1
let expect1[3] = 0
let expect3 = vector(4)
let expect3[0] = 1
let expect3[1] = 1
let expect3[2] = 0
let expect3[3] = 0
let checked = 0
let passed  = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let k = 0
  while k < 4
    let ts = 11.95e-9 + k*8e-9
    meas tran qv find v(q$n) at=$&ts
    if $n = 1
      let want = expect1[k]
    else
      if $n = 2
        let want = 1 - expect1[k]
      else
        let want = expect3[k]
      end
    end
    let good = want*(qv gt 0.9*supply) + (1 - want)*(qv lt 0.1*supply)
    let passed  = passed + good
    let checked = checked + 1
    let k = k + 1
  end
end

let se_delay_ns  = se_worst*1e9
let decision_ns  = dec_worst*1e9
let split_ns     = split_worst*1e9
let vref_kick_mv = kick_worst*1e3/16
let errors       = 64 - passed
echo "se_delay_ns = $&se_delay_ns"
echo "decision_ns = $&decision_ns"
echo "split_ns = $&split_ns"
echo "vref_kick_mv = $&vref_kick_mv"
echo "errors = $&errors"
.endc

.end
