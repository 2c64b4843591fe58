sense bench: rom_sedrv and sixteen rom_sense on real and held data lines
* =============================================================================
* sense.sp  rom_sedrv and sixteen rom_sense on held data lines
* =============================================================================

* At the default trtol the kick came out 2.2 mV small at ss, -40 C, so the
* deck runs at the tight setting itself.
.options klu method=gear reltol=1e-4 trtol=1

* -----------------------------------------------------------------------------
* Supply, clock and read enable
* -----------------------------------------------------------------------------
* CLK is high for 4.4 ns, the longest high time. RDENB is low from 0.66 ns
* after each CLK edge, as rom_ctrl makes it from the delayed clock.

VSUP   VDD   0     dc {vdd}
VGND   VSS   0     dc 0

VCLK   CLKS  0     pulse(0 {vdd} 0.475n 50p 50p 4.35n 8n)
RCLK   CLKS  CLK   50
VRD    RDS   0     pulse({vdd} 0 1.11n 100p 100p 4.3n 8n)
RRD    RDS   RDENB 50

XDRV   CLK RDENB SE VDD VSS rom_sedrv
XCSE   SE VSS cparasitic c=10f

* -----------------------------------------------------------------------------
* Precharge and word lines
* -----------------------------------------------------------------------------
* Row A holds the victim's 1-cell (first cycle), row B its 0-cell (second
* cycle). Row B rises 2.55 ns before SE, the shortest development at 3.6 ns
* CLK high, so DL is at 0.33 to 0.49 V at SE as on the heaviest line.

VPRE   PRES  0     pulse(0 {vdd} 0.75n 50p 50p 5.2n 8n)
RPRE   PRES  PRE_B 50
VWLA   WLAS  0     pwl(0 0 1.4n 0 1.45n {vdd} 5.8n {vdd} 5.85n 0)
RWLA   WLAS  WLA   50
VWLB   WLBS  0     pwl(0 0 10.4n 0 10.45n {vdd} 13.8n {vdd} 13.85n 0)
RWLB   WLBS  WLB   50

* -----------------------------------------------------------------------------
* Victim line and its neighbours
* -----------------------------------------------------------------------------
* Loads of 66 rows from the extracted tile, 32 0-cells on the victim. BL1 and BLL are the
* clamped neighbours, BL2 and BLL2 the next-but-one lines, which discharge.

XPV    BL0  PRE_B PRE_B VDD rom_pchclamp
XA0    BL0  WLA VSS rom_cell1
XB0    BL0  WLB VSS rom_cell0
XOFF0  BL0  VSS VSS VSS sg13_lv_nmos w=0.15u l=0.2u ad=0.1005p as=0.077p pd=1.34u ps=0.51u m=31
XCG0   BL0  VSS  cparasitic c=3.2f
XCN0   BL0  BL1  cparasitic c=19.8f
XCN1   BL0  BLL  cparasitic c=19.8f
XCF0   BL0  BL2  cparasitic c=0.92f
XCF1   BL0  BLL2 cparasitic c=0.92f

XPN0   BL1  PRE_B VSS VDD rom_pchclamp
XPN1   BLL  PRE_B VSS VDD rom_pchclamp
XPN3   BL3  PRE_B VSS VDD rom_pchclamp
XA1    BL1  WLA VSS rom_cell0
XB1    BL1  WLB VSS rom_cell0
XA2    BLL  WLA VSS rom_cell0
XB2    BLL  WLB VSS rom_cell0
XCG1   BL1  VSS  cparasitic c=3.2f
XCG2   BLL  VSS  cparasitic c=3.2f
XCG3   BL3  VSS  cparasitic c=3.2f

XPF0   BL2  PRE_B PRE_B VDD rom_pchclamp
XPF1   BLL2 PRE_B PRE_B VDD rom_pchclamp
XA3    BL2  WLA VSS rom_cell0
XB3    BL2  WLB VSS rom_cell0
XA4    BLL2 WLA VSS rom_cell0
XB4    BLL2 WLB VSS rom_cell0
XCG4   BL2  VSS  cparasitic c=3.2f
XCG5   BLL2 VSS  cparasitic c=3.2f
XCN2   BL2  BL1  cparasitic c=19.8f
XCN3   BL2  BL3  cparasitic c=19.8f
XCN4   BLL2 BLL  cparasitic c=19.8f

XMUX   BL0 BL1 BL2 BL3 VDD VSS VSS VSS VSS VDD VDD VDD PRE_B DL VDD VSS rom_colmux4

* -----------------------------------------------------------------------------
* Reference
* -----------------------------------------------------------------------------

VT2    T2S 0 dc {vdd}
VT1    T1S 0 dc {vdd}
VT0    T0S 0 dc {vdd}
RT2    T2S T2 50
RT1    T1S T1 50
RT0    T0S T0 50
XREF   T2 T1 T0 VREF VDD VSS rom_vref
XCVR   VREF VSS cparasitic c=10f

* -----------------------------------------------------------------------------
* Held lines
* -----------------------------------------------------------------------------
* SA2 and SA3 read lines held 100 mV above and below VREF, SA4 to SA16 a
* ladder of steps around it. Each line sits behind its own rom_colmux4 with
* the 45 fF of a clamped 66-row line, and its level is set through 50 kohm
* from the operating point of VREF (control section). The line floats against
* the kick (3.5 ns against 150 ps) as DL does in the macro, so the kick stays
* differential. The other inputs of each mux sit at VDD, as the clamped lines
* of the other parity do.

.subckt held_line LEVEL DL VDD VSS
RHOLD  LEVEL LINE 50k
XCLINE LINE VSS cparasitic c=45f
XMUX   LINE VDD VDD VDD VDD VSS VSS VSS VSS VDD VDD VDD VDD DL VDD VSS rom_colmux4
.ends

VL2    L2  0 dc 0
VL3    L3  0 dc 0
VL4    L4  0 dc 0
VL5    L5  0 dc 0
VL6    L6  0 dc 0
VL7    L7  0 dc 0
VL8    L8  0 dc 0
VL9    L9  0 dc 0
VL10   L10 0 dc 0
VL11   L11 0 dc 0
VL12   L12 0 dc 0
VL13   L13 0 dc 0
VL14   L14 0 dc 0
VL15   L15 0 dc 0
VL16   L16 0 dc 0
XH2    L2  DL2  VDD VSS held_line
XH3    L3  DL3  VDD VSS held_line
XH4    L4  DL4  VDD VSS held_line
XH5    L5  DL5  VDD VSS held_line
XH6    L6  DL6  VDD VSS held_line
XH7    L7  DL7  VDD VSS held_line
XH8    L8  DL8  VDD VSS held_line
XH9    L9  DL9  VDD VSS held_line
XH10   L10 DL10 VDD VSS held_line
XH11   L11 DL11 VDD VSS held_line
XH12   L12 DL12 VDD VSS held_line
XH13   L13 DL13 VDD VSS held_line
XH14   L14 DL14 VDD VSS held_line
XH15   L15 DL15 VDD VSS held_line
XH16   L16 DL16 VDD VSS held_line

* -----------------------------------------------------------------------------
* Sense amplifiers and loads
* -----------------------------------------------------------------------------

XSA1   DL   VREF SE Q1  VDD VSS rom_sense
XSA2   DL2  VREF SE Q2  VDD VSS rom_sense
XSA3   DL3  VREF SE Q3  VDD VSS rom_sense
XSA4   DL4  VREF SE Q4  VDD VSS rom_sense
XSA5   DL5  VREF SE Q5  VDD VSS rom_sense
XSA6   DL6  VREF SE Q6  VDD VSS rom_sense
XSA7   DL7  VREF SE Q7  VDD VSS rom_sense
XSA8   DL8  VREF SE Q8  VDD VSS rom_sense
XSA9   DL9  VREF SE Q9  VDD VSS rom_sense
XSA10  DL10 VREF SE Q10 VDD VSS rom_sense
XSA11  DL11 VREF SE Q11 VDD VSS rom_sense
XSA12  DL12 VREF SE Q12 VDD VSS rom_sense
XSA13  DL13 VREF SE Q13 VDD VSS rom_sense
XSA14  DL14 VREF SE Q14 VDD VSS rom_sense
XSA15  DL15 VREF SE Q15 VDD VSS rom_sense
XSA16  DL16 VREF SE Q16 VDD VSS rom_sense

XCQ1   Q1  VSS cparasitic c=20f
XCQ2   Q2  VSS cparasitic c=20f
XCQ3   Q3  VSS cparasitic c=20f
XCQ4   Q4  VSS cparasitic c=20f
XCQ5   Q5  VSS cparasitic c=20f
XCQ6   Q6  VSS cparasitic c=20f
XCQ7   Q7  VSS cparasitic c=20f
XCQ8   Q8  VSS cparasitic c=20f
XCQ9   Q9  VSS cparasitic c=20f
XCQ10  Q10 VSS cparasitic c=20f
XCQ11  Q11 VSS cparasitic c=20f
XCQ12  Q12 VSS cparasitic c=20f
XCQ13  Q13 VSS cparasitic c=20f
XCQ14  Q14 VSS cparasitic c=20f
XCQ15  Q15 VSS cparasitic c=20f
XCQ16  Q16 VSS cparasitic c=20f

* SA1 starts opposite to its first result, so the first decision must set it.
* Only pins are probed: a fault copy's extraction has no LVS match, so the
* SA's inner nets keep Magic's own names there.
.ic v(q1)=0

.control
set num_threads=1
save VDD CLK SE DL VREF Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16
+ DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 DL16
set steps = ( -20 -10 -5 0 5 10 15 20 25 30 40 50 60 )
let kick_worst = 0
let tcq_worst = 0
let tcq_found = 0
let offset7 = 0
let offset0 = 0
let passed = 0
let bracketed = 1

* -----------------------------------------------------------------------------
* Trim codes 7 and 0
* -----------------------------------------------------------------------------

foreach code 7 0
  if $code = 0
    alter vt2 dc = 0
    alter vt1 dc = 0
    alter vt0 dc = 0
  end

  * held levels from the operating point of VREF
  op
  let vr = v(vref)
  let level = vr + 0.1
  alter vl2 dc = $&level
  let level = vr - 0.1
  alter vl3 dc = $&level
  let k = 4
  foreach step $steps
    let level = vr + $step/1000
    alter vl$&k dc = $&level
    let k = k + 1
  end

  tran 5p 14.2n 0 50p
  let half = mean(v(vdd))/2

  * edges of both cycles
  meas tran clk1 when v(clk)=$&half fall=1
  meas tran clk2 when v(clk)=$&half fall=2
  meas tran se1  when v(se)=$&half rise=1
  meas tran se2  when v(se)=$&half rise=2

  * kick on the 1-read
  let kick_end = se1 + 150p
  meas tran dl_at_se find v(dl) at=$&se1
  meas tran dl0_at_se find v(dl) at=$&se2
  meas tran dl_low   min v(dl) from=$&se1 to=$&kick_end
  let kick_worst = max(kick_worst, dl_at_se - dl_low)

  * clock to Q, 1-read then 0 after 1
  * A wrong decision leaves an edge unfound, and a failed measure keeps its
  * old value, so each starts negative and is used only once found. The
  * levels below count the error.
  let q_rise = -1
  let q_fall = -1
  meas tran q_rise when v(q1)=$&half rise=1 td=$&clk1
  meas tran q_fall when v(q1)=$&half fall=1 td=$&clk2
  if q_rise gt 0 & q_fall gt 0
    let tcq_worst = max(tcq_worst, max(q_rise - clk1, q_fall - clk2))
    let tcq_found = tcq_found + 1
  end

  * results held until the next SE
  let hold1 = se2 - 0.2n
  let hold2 = se2 + 1n
  meas tran q1_first  find v(q1) at=$&hold1
  meas tran q1_second find v(q1) at=$&hold2
  meas tran q2_first  find v(q2) at=$&hold1
  meas tran q2_second find v(q2) at=$&hold2
  meas tran q3_first  find v(q3) at=$&hold1
  meas tran q3_second find v(q3) at=$&hold2
  let passed = passed + (q1_first gt 0.9*2*half) + (q1_second lt 0.2*half)
  let passed = passed + (q2_first gt 0.9*2*half) + (q2_second gt 0.9*2*half)
  let passed = passed + (q3_first lt 0.2*half) + (q3_second lt 0.2*half)

  * trip level from the ladder, on the held levels as simulated
  meas tran vref_held find v(vref) at=0.4n
  let low = -1000
  let high = 1000
  let k = 4
  foreach step $steps
    meas tran line_held find v(dl$&k) at=0.4n
    meas tran ladder find v(q$&k) at=$&hold1
    let held_mv = 1000*(line_held - vref_held)
    if ladder gt half
      let high = min(high, held_mv)
    else
      let low = max(low, held_mv)
    end
    let k = k + 1
  end
  if low gt -1000 & high lt 1000
    if $code = 7
      let offset7 = (low + high)/2
    else
      let offset0 = (low + high)/2
    end
  else
    let bracketed = 0
  end
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

let kick_mv     = 1000*kick_worst
let clk_to_q_ns = 1e9*tcq_worst
let errors      = 12 - passed
echo "kick_mv = $&kick_mv"
if tcq_found eq 2
  echo "clk_to_q_ns = $&clk_to_q_ns"
else
  echo "clk_to_q: an edge of Q was not found"
end
if bracketed
  echo "offset_code7_mv = $&offset7"
  echo "offset_code0_mv = $&offset0"
else
  echo "offset: the ladder did not bracket the trip level"
end
echo "errors = $&errors"
.endc

.end
