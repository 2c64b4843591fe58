sense_block bench: one rom_sense decides 20 mV each way after its own rom_sedrv
* =============================================================================
* sense_block.sp  rom_sense alone: decision at +-20 mV, SE to Q, kick on DL
* =============================================================================
*
* Two copies of the block, SA1 with DL 20 mV above VREF (reads a 1, Q rises)
* and SA0 with DL 20 mV below (reads a 0, Q falls), both starting from the
* opposite Q. CLK falls at 0.5 ns and rom_sedrv fires SE. Figures:
*   decision_ps  SE 50% to Q 50%, the slower read; not printed if either reads wrong
*   errors       wrong reads of the two
*   kick_mv      DL dip within 150 ps after SE on SA1's data line
*   clk_to_q_ps  CLK 50% to Q 50%, the slower read

.options klu method=gear reltol=1e-4 trtol=1

* -----------------------------------------------------------------------------
* Supply, clock and read enable
* -----------------------------------------------------------------------------

VSUP   VDD   0     dc {vdd}
VGND   VSS   0     dc 0

VCLK   CLKS  0     pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
RCLK   CLKS  CLK   50
VRD    RDS   0     dc 0
RRD    RDS   RDENB 50

XDRV   CLK RDENB SE VDD VSS rom_sedrv
XCSE   SE VSS cparasitic c=10f
* gate load of the other 14 SAs on SE (MT, MS2; M7 to M10, MS1), one lump each
XLSEN  VSS SE VSS VSS sg13_lv_nmos w=7.2u l=0.13u ng=1 ad=1.872p as=1.872p pd=7.72u ps=7.72u m=14
XLSEP  VDD SE VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.65p as=0.65p pd=3.02u ps=3.02u m=14

* -----------------------------------------------------------------------------
* Reference: 1/16 of rom_vref's decoupling through 16 times its tap resistance
* -----------------------------------------------------------------------------
* VREF at the nominal code 3 (tap 28 of 40).

VVR    VRS   0     dc {0.7*vdd}
RVR    VRS   VREF  64k
XCVR   VREF  VSS   cap_cmim w=20e-6 l=20e-6 m=1

* -----------------------------------------------------------------------------
* Data lines: a held bit line (20 kohm feed, 50 fF of line) through rom_colmux4
* -----------------------------------------------------------------------------
* The level source sits on top of the VREF level source, so DL - VREF is the
* step alone.

VL1    L1S   VRS   dc 20m
RL1    L1S   BL1   20k
XCBL1  BL1   VSS   cparasitic c=50f
XMUX1  BL1 VDD VDD VDD VDD VSS VSS VSS VSS VDD VDD VDD VDD DL1 VDD VSS rom_colmux4
XSA1   DL1 VREF SE Q1 VDD VSS rom_sense
XCQ1   Q1    VSS   cparasitic c=20f

VL0    L0S   VRS   dc -20m
RL0    L0S   BL0   20k
XCBL0  BL0   VSS   cparasitic c=50f
XMUX0  BL0 VDD VDD VDD VDD VSS VSS VSS VSS VDD VDD VDD VDD DL0 VDD VSS rom_colmux4
XSA0   DL0 VREF SE Q0 VDD VSS rom_sense
XCQ0   Q0    VSS   cparasitic c=20f

* each Q starts opposite to its read
.ic v(q1)=0 v(q0)={vdd}

.control
set num_threads=1
save VDD CLK SE DL1 DL0 Q1 Q0 VREF
tran 2p 2.5n 0 10p

meas tran vdd_v find v(vdd) at=0.4n
let half = vdd_v/2
meas tran tclk when v(clk)=$&half fall=1
meas tran tse when v(se)=$&half rise=1
meas tran q1_end find v(q1) at=2.4n
meas tran q0_end find v(q0) at=2.4n
let ok1 = q1_end gt 0.9*vdd_v
let ok0 = q0_end lt 0.1*vdd_v
let errors = 2 - ok1 - ok0

* a wrong read leaves its edge unfound; each time starts negative
let tq1 = -1
let tq0 = -1
meas tran tq1 when v(q1)=$&half rise=1 td=$&tse
meas tran tq0 when v(q0)=$&half fall=1 td=$&tse
let timed = errors = 0 & tq1 gt 0 & tq0 gt 0
if timed
  let decision_ps = 1e12*(max(tq1, tq0) - tse)
  let clk_to_q_ps = 1e12*(max(tq1, tq0) - tclk)
end

let kick_end = tse + 150p
meas tran dl_at_se find v(dl1) at=$&tse
meas tran dl_low min v(dl1) from=$&tse to=$&kick_end
let kick_mv = 1000*(dl_at_se - dl_low)

* A wrong read has no decision time, so the row's figure is not printed.
if timed
  echo "decision_ps = $&decision_ps"
  echo "clk_to_q_ps = $&clk_to_q_ps"
else
  echo "decision: a read is wrong, so no decision time"
end
echo "errors = $&errors"
echo "kick_mv = $&kick_mv"
.endc

.end
