tile bench: victim droop on the drawn rom_tile16x8, clamps on and off
* =============================================================================
* tile.sp  Victim droop on the drawn rom_tile16x8, clamps on and off
* =============================================================================

.options klu method=gear reltol=1e-4

* -----------------------------------------------------------------------------
* Supply and shared controls
* -----------------------------------------------------------------------------
* Precharge ends at 1 ns, WL5 rises at 1.1 ns and the lines develop for 3 ns.
* Y1 is held on, so DL0 reads BL1 and DL1 reads BL5, both 1-cells on WL5
* between two 0-cells of the other parity.

VSUP   VDD   0     dc {vdd}
VGND   VSS   0     dc 0

VPRE   PRES  0     pulse(0 {vdd} 1n 50p 50p 10n 20n)
VWL    WLS   0     pulse(0 {vdd} 1.1n 50p 50p 10n 20n)
VCLE   CLES  0     pulse({vdd} 0 1n 50p 50p 10n 20n)
VOFF   OFFS  0     dc {vdd}
VON    ONS   0     dc 0

* -----------------------------------------------------------------------------
* Tile with the even lines clamped
* -----------------------------------------------------------------------------

RPREA  PRES  PREA  50
RWLA   WLS   WLA   50
RCEA   CLES  CEA   50
RCOA   OFFS  COA   50
RY0A   ONS   Y0A   50
RY1A   OFFS  Y1A   50
RY2A   ONS   Y2A   50
RY3A   ONS   Y3A   50
RYB0A  OFFS  YB0A  50
RYB1A  ONS   YB1A  50
RYB2A  OFFS  YB2A  50
RYB3A  OFFS  YB3A  50

XA     BL0A BL1A BL2A BL3A BL4A BL5A BL6A BL7A
+      VSS VSS VSS VSS VSS WLA VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+      PREA CEA COA Y0A Y1A Y2A Y3A YB0A YB1A YB2A YB3A DL0A DL1A VDD VSS
+      rom_tile16x8
XCDL0A DL0A  VSS   cparasitic c=4f
XCDL1A DL1A  VSS   cparasitic c=4f

* -----------------------------------------------------------------------------
* Tile with both clamps held off
* -----------------------------------------------------------------------------

RPREB  PRES  PREB  50
RWLB   WLS   WLB   50
RCEB   OFFS  CEB   50
RCOB   OFFS  COB   50
RY0B   ONS   Y0B   50
RY1B   OFFS  Y1B   50
RY2B   ONS   Y2B   50
RY3B   ONS   Y3B   50
RYB0B  OFFS  YB0B  50
RYB1B  ONS   YB1B  50
RYB2B  OFFS  YB2B  50
RYB3B  OFFS  YB3B  50

XB     BL0B BL1B BL2B BL3B BL4B BL5B BL6B BL7B
+      VSS VSS VSS VSS VSS WLB VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+      PREB CEB COB Y0B Y1B Y2B Y3B YB0B YB1B YB2B YB3B DL0B DL1B VDD VSS
+      rom_tile16x8
XCDL0B DL0B  VSS   cparasitic c=4f
XCDL1B DL1B  VSS   cparasitic c=4f

* -----------------------------------------------------------------------------
* Droop over the development
* -----------------------------------------------------------------------------

.control
set num_threads=1
save BL1A BL5A BL0A BL2A BL3A DL0A DL1A BL1B BL5B BL0B BL2B BL3B DL0B DL1B
tran 5p 4.2n 0 20p

meas tran bl1a_start find v(bl1a) at=1.1n
meas tran bl1a_end   find v(bl1a) at=4.1n
meas tran bl5a_start find v(bl5a) at=1.1n
meas tran bl5a_end   find v(bl5a) at=4.1n
meas tran bl1b_start find v(bl1b) at=1.1n
meas tran bl1b_end   find v(bl1b) at=4.1n
meas tran bl5b_start find v(bl5b) at=1.1n
meas tran bl5b_end   find v(bl5b) at=4.1n
meas tran bl0a_end   find v(bl0a) at=4.1n
meas tran bl0b_end   find v(bl0b) at=4.1n
meas tran dl0a_end   find v(dl0a) at=4.1n
meas tran dl1a_end   find v(dl1a) at=4.1n
meas tran dl0b_end   find v(dl0b) at=4.1n
meas tran bl3a_end   find v(bl3a) at=4.1n
meas tran bl3b_end   find v(bl3b) at=4.1n

* worse of the two victims
let droop_mv = 1000 * max(bl1a_start - bl1a_end, bl5a_start - bl5a_end)
let droop_noclamp_mv = 1000 * max(bl1b_start - bl1b_end, bl5b_start - bl5b_end)
let neighbour_v = bl0a_end
let neighbour_noclamp_v = bl0b_end
let dl0_v = dl0a_end
let dl1_v = dl1a_end
let dl0_noclamp_v = dl0b_end

* BL3 holds a 0-cell on WL5 and has the victims' parity, so it is the 0-level
let margin_mv = 1000 * (min(bl1a_end, bl5a_end) - bl3a_end)
let margin_noclamp_mv = 1000 * (min(bl1b_end, bl5b_end) - bl3b_end)
print droop_mv droop_noclamp_mv neighbour_v neighbour_noclamp_v dl0_v dl1_v dl0_noclamp_v
print margin_mv margin_noclamp_mv
.endc

.end
