vref bench: rom_vref trim steps, wake-up and kickback of 16 sense amplifiers
* =============================================================================
* vref.sp  rom_vref trim steps, wake-up and kickback
* =============================================================================

* The operating point at ss, -40 C found a singular matrix at the string and
* returned VREF near 0 V at every code once the SA was resized; 1 Tohm from
* every node to ground (1 pA at 1 V against the string's microamps) lets it
* converge.
.options method=gear reltol=1e-4 klu rshunt=1e12

* -----------------------------------------------------------------------------
* Timeline
* -----------------------------------------------------------------------------
* VDD ramps in 10 ns at code 0. The SAs fire once at code 0 (300 ns), the code
* steps to 7 (320 ns), the SAs fire at code 7 (620 ns) and the code returns to
* 0 (640 ns). Wake-up is the slowest of the three settlings.

.param tramp = 10n
.param tfire0 = 300n
.param tup = 320n
.param tfire7 = 620n
.param tdown = 640n
.param thigh = 4n
.param tedge = 50p

* -----------------------------------------------------------------------------
* Supply, TRIM, CLK and RDENB
* -----------------------------------------------------------------------------

VSUP   VDD    0      dc {vdd} pwl(0 0 {tramp} {vdd})

* The SAs, their driver and their inputs are unpowered in the operating points
* (dc 0), because the op of 16 latches often fails to converge. Their gates
* draw no dc current, so the tap voltages are unchanged. The transient ramps
* every supply together from 0.
VSA    VDDSA  0      dc 0 pwl(0 0 {tramp} {vdd})

VTRIM2 TRIM2S 0      dc 0 pwl(0 0 {tup} 0 {tup+tedge} {vdd} {tdown} {vdd} {tdown+tedge} 0)
VTRIM1 TRIM1S 0      dc 0 pwl(0 0 {tup} 0 {tup+tedge} {vdd} {tdown} {vdd} {tdown+tedge} 0)
VTRIM0 TRIM0S 0      dc 0 pwl(0 0 {tup} 0 {tup+tedge} {vdd} {tdown} {vdd} {tdown+tedge} 0)
RTRIM2 TRIM2S TRIM2  50
RTRIM1 TRIM1S TRIM1  50
RTRIM0 TRIM0S TRIM0  50

* CLK is high at rest, so SE is low; each low pulse is one decision.
VCLK   CLKS   0      dc 0 pwl(0 0 {tramp} {vdd}
+                      {tfire0} {vdd} {tfire0+tedge} 0 {tfire0+thigh} 0 {tfire0+thigh+tedge} {vdd}
+                      {tfire7} {vdd} {tfire7+tedge} 0 {tfire7+thigh} 0 {tfire7+thigh+tedge} {vdd})
RCLK   CLKS   CLK    50
VRDENB RDENBS 0      dc 0
RRDENB RDENBS RDENB  50

* -----------------------------------------------------------------------------
* Device under test and its load
* -----------------------------------------------------------------------------

* VREF's own supply current is read across RSTRING, apart from the SAs. A zero
* volt source here stalled the transient at tt, so a 1 ohm resistor is used.
RSTRING VDD VDDREF 1
XDUT  TRIM2 TRIM1 TRIM0 VREF VDDREF 0 rom_vref
XSEDRV CLK RDENB SE VDDSA 0 rom_sedrv
XCROUTE VREF 0 cparasitic c=50f

* Data lines: eight SAs see a 1-level (VDD - 40 mV) and eight a 0-level
* (0.3 V), each through 2 kohm and 80 fF for its bit line, mux and DL.
VONE  DLONE  0 dc 0 pwl(0 0 {tramp} {vdd-0.04})
VZERO DLZERO 0 dc 0 pwl(0 0 {tramp} 0.3)

.subckt sa_load LEVEL VREF SE VDD VSS
RLINE LEVEL DL 2k
XCLINE DL VSS cparasitic c=80f
XSA DL VREF SE Q VDD VSS rom_sense
XCQ Q VSS cparasitic c=20f
.ends

XL0  DLONE  VREF SE VDDSA 0 sa_load
XL1  DLONE  VREF SE VDDSA 0 sa_load
XL2  DLONE  VREF SE VDDSA 0 sa_load
XL3  DLONE  VREF SE VDDSA 0 sa_load
XL4  DLONE  VREF SE VDDSA 0 sa_load
XL5  DLONE  VREF SE VDDSA 0 sa_load
XL6  DLONE  VREF SE VDDSA 0 sa_load
XL7  DLONE  VREF SE VDDSA 0 sa_load
XL8  DLZERO VREF SE VDDSA 0 sa_load
XL9  DLZERO VREF SE VDDSA 0 sa_load
XL10 DLZERO VREF SE VDDSA 0 sa_load
XL11 DLZERO VREF SE VDDSA 0 sa_load
XL12 DLZERO VREF SE VDDSA 0 sa_load
XL13 DLZERO VREF SE VDDSA 0 sa_load
XL14 DLZERO VREF SE VDDSA 0 sa_load
XL15 DLZERO VREF SE VDDSA 0 sa_load

.control
set num_threads=1
save v(VREF) v(VDD) v(VDDREF)

* -----------------------------------------------------------------------------
* Code sweep by operating point
* -----------------------------------------------------------------------------
* Each op makes a new plot, so results are carried in shell variables.

op
let current_ua = 1e6 * (v(VDD) - v(VDDREF))
let supply = v(VDD)
set string_ua = "$&current_ua"
set supply = "$&supply"
set taps = ( )
foreach code 0 1 2 3 4 5 6 7
  let bit2 = floor($code / 4)
  let bit1 = floor($code / 2) - 2 * bit2
  let bit0 = $code - 2 * floor($code / 2)
  let trim2 = $supply * bit2
  let trim1 = $supply * bit1
  let trim0 = $supply * bit0
  alter vtrim2 dc = $&trim2
  alter vtrim1 dc = $&trim1
  alter vtrim0 dc = $&trim0
  op
  let vtap = v(VREF)
  echo "vref_code$code = $&vtap"
  set taps = ( $taps "$&vtap" )
end
compose vtap values $taps
let step = 1000 * (vtap[1,7] - vtap[0,6])
let step_min = vecmin(step)
let step_max = vecmax(step)
let vcode0 = vtap[0]
let vcode7 = vtap[7]
set vcode0 = "$&vcode0"
set vcode7 = "$&vcode7"
echo "step_min_mv = $&step_min"
echo "step_max_mv = $&step_max"
echo "string_ua = $string_ua"

* -----------------------------------------------------------------------------
* Power-up, decisions and code changes
* -----------------------------------------------------------------------------
* Settling is the last crossing of a 1 mV error band around the operating
* point of the code, interpolated between samples. An error that never leaves
* the band reads as zero, and one still outside it at the end of its window
* reads as the whole window.

tran 0.1n 940n 0 5n

let error0 = abs(v(VREF) - $vcode0)
let error7 = abs(v(VREF) - $vcode7)

let power_ns = 0
meas tran power_peak max error0 from=10n to=300n
if power_peak > 1m
  let power_ns = 290
  meas tran power_end find error0 at=299n
  if power_end < 1m
    meas tran power_at when error0=1m cross=last from=10n to=300n
    let power_ns = 1e9 * (power_at - 10n)
  end
end

let up_ns = 0
meas tran up_peak max error7 from=320n to=620n
if up_peak > 1m
  let up_ns = 300
  meas tran up_end find error7 at=619n
  if up_end < 1m
    meas tran up_at when error7=1m cross=last from=320n to=620n
    let up_ns = 1e9 * (up_at - 320n)
  end
end

let down_ns = 0
meas tran down_peak max error0 from=640n to=940n
if down_peak > 1m
  let down_ns = 300
  meas tran down_end find error0 at=939n
  if down_end < 1m
    meas tran down_at when error0=1m cross=last from=640n to=940n
    let down_ns = 1e9 * (down_at - 640n)
  end
end

let wakeup_ns = power_ns
if up_ns > wakeup_ns
  let wakeup_ns = up_ns
end
if down_ns > wakeup_ns
  let wakeup_ns = down_ns
end

* Kick is the largest excursion of VREF from its level just before SE rises,
* over the decision and the reset that follows. The dip in the first 0.5 ns
* after CLK falls is the part that the decision itself sees.
meas tran base0 avg v(VREF) from=295n to=300n
meas tran low0 min v(VREF) from=300n to=310n
meas tran high0 max v(VREF) from=300n to=310n
meas tran base7 avg v(VREF) from=615n to=620n
meas tran low7 min v(VREF) from=620n to=630n
meas tran high7 max v(VREF) from=620n to=630n
meas tran early0 min v(VREF) from=300n to=300.5n
meas tran early7 min v(VREF) from=620n to=620.5n
let decision_mv = 1000 * (base0 - early0)
if base7 - early7 > base0 - early0
  let decision_mv = 1000 * (base7 - early7)
end

let kick0_mv = 1000 * (base0 - low0)
if high0 - base0 > base0 - low0
  let kick0_mv = 1000 * (high0 - base0)
end
let kick7_mv = 1000 * (base7 - low7)
if high7 - base7 > base7 - low7
  let kick7_mv = 1000 * (high7 - base7)
end
let kick_mv = kick0_mv
if kick7_mv > kick_mv
  let kick_mv = kick7_mv
end

echo "power_ns = $&power_ns"
echo "up_ns = $&up_ns"
echo "down_ns = $&down_ns"
echo "wakeup_ns = $&wakeup_ns"
echo "kick0_mv = $&kick0_mv"
echo "kick7_mv = $&kick7_mv"
echo "kick_mv = $&kick_mv"
echo "kick_decision_mv = $&decision_mv"
.endc

.end
