sense_offset bench: trip level of rom_sense, drawn and schematic, by a fixed search
* =============================================================================
* sense_offset.sp  Input-referred offset of rom_sense, extraction and schematic
* =============================================================================
*
* The drawn SA (rom_sense, the extraction under signoff) and the schematic
* (rom_sense_sch, the leaf netlist renamed by make) sit in the same fixture as
* benches/sense_block.sp. Each mismatch sample searches the trip level DL - VREF
* of both at once, nine halvings of +-64 mV (0.25 mV), once after Q = 0 and
* once after Q = 1. The offset is the mean of the two trips and the hysteresis
* their difference. Figures: offset_mv, hyst_mv (drawn), offset_sch_mv,
* hyst_sch_mv (schematic).

.options klu method=gear reltol=1e-4 trtol=1

VSUP   VDD   0     dc {vdd}
VGND   VSS   0     dc 0

VCLK   CLKS  0     pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
RCLK   CLKS  CLK   50
VRD    RDS   0     dc 0
RRD    RDS   RDENB 50

XDRV   CLK RDENB SE VDD VSS rom_sedrv
XCSE   SE VSS cparasitic c=10f
XLSEN  VSS SE VSS VSS sg13_lv_nmos w=7.2u l=0.13u ng=1 ad=1.872p as=1.872p pd=7.72u ps=7.72u m=14
XLSEP  VDD SE VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.65p as=0.65p pd=3.02u ps=3.02u m=14

VVR    VRS   0     dc {0.7*vdd}
RVR    VRS   VREF  64k
XCVR   VREF  VSS   cap_cmim w=20e-6 l=20e-6 m=1

* -----------------------------------------------------------------------------
* Drawn SA (E) and schematic SA (S), each on its own held data line
* -----------------------------------------------------------------------------

VLE    LES   VRS   dc 0
RLE    LES   BLE   20k
XCBLE  BLE   VSS   cparasitic c=50f
XMUXE  BLE VDD VDD VDD VDD VSS VSS VSS VSS VDD VDD VDD VDD DLE VDD VSS rom_colmux4
XSAE   DLE VREF SE QE VDD VSS rom_sense
XCQE   QE    VSS   cparasitic c=20f

VLS    LSS   VRS   dc 0
RLS    LSS   BLS   20k
XCBLS  BLS   VSS   cparasitic c=50f
XMUXS  BLS VDD VDD VDD VDD VSS VSS VSS VSS VDD VDD VDD VDD DLS VDD VSS rom_colmux4
XSAS   DLS VREF SE QS VDD VSS rom_sense_sch
XCQS   QS    VSS   cparasitic c=20f

* Q presets: 20 uA into or out of Q until 0.1 ns, then nothing
IQE    0     QE    pulse(-20u 0 0.1n 50p 50p 10n 20n)
IQS    0     QS    pulse(-20u 0 0.1n 50p 50p 10n 20n)

.control
set num_threads=1
save QE QS VDD
let trip_e = vector(2)
let trip_s = vector(2)
let lo_e = 0
let hi_e = 0
let lo_s = 0
let hi_s = 0
let mid_e = 0
let mid_s = 0
let k = 0
let qset = 0
foreach q 0 1
  if $q = 0
    alter @iqe[pulse] = [ -20u 0 0.1n 50p 50p 10n 20n ]
    alter @iqs[pulse] = [ -20u 0 0.1n 50p 50p 10n 20n ]
  else
    alter @iqe[pulse] = [ 20u 0 0.1n 50p 50p 10n 20n ]
    alter @iqs[pulse] = [ 20u 0 0.1n 50p 50p 10n 20n ]
  end
  let lo_e = -0.064
  let hi_e = 0.064
  let lo_s = -0.064
  let hi_s = 0.064
  let k = 0
  while k < 9
    let mid_e = (lo_e + hi_e)/2
    let mid_s = (lo_s + hi_s)/2
    alter vle dc = $&mid_e
    alter vls dc = $&mid_s
    tran 5p 1.6n 0 20p
    meas tran qe_end find v(qe) at=1.55n
    meas tran qs_end find v(qs) at=1.55n
    meas tran vdd_v find v(vdd) at=1.55n
    if qe_end > vdd_v/2
      let hi_e = mid_e
    else
      let lo_e = mid_e
    end
    if qs_end > vdd_v/2
      let hi_s = mid_s
    else
      let lo_s = mid_s
    end
    let k = k + 1
  end
  let trip_e[$q] = 1000*(lo_e + hi_e)/2
  let trip_s[$q] = 1000*(lo_s + hi_s)/2
end

let offset_mv = (trip_e[0] + trip_e[1])/2
let hyst_mv = trip_e[1] - trip_e[0]
let offset_sch_mv = (trip_s[0] + trip_s[1])/2
let hyst_sch_mv = trip_s[1] - trip_s[0]
echo "offset_mv = $&offset_mv"
echo "hyst_mv = $&hyst_mv"
echo "offset_sch_mv = $&offset_sch_mv"
echo "hyst_sch_mv = $&hyst_sch_mv"
.endc

.end
