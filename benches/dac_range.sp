* OBELS trim DAC range and code steps

* supplies, reference and the subtractor's diode as the load
.include analog/subtractor.sp
VDDA VDDA 0 {vdd}
IREF VDDA IREF 1u
VB VB 0 1.0
VPH PH 0 {vdd}
VPHB PHB 0 {vdd}
Xsub VDDA VB VB PH PHB VGS1 subtractor
VSENSE VGS1 SINK 0

* trim pins through 1 kOhm, decoded from one swept code
VCODE CODE 0 0
BT4 TS4 0 V={vdd}*(floor(v(CODE)/16 + 0.01) - 2*floor(v(CODE)/32 + 0.01))
BT3 TS3 0 V={vdd}*(floor(v(CODE)/8 + 0.01) - 2*floor(v(CODE)/16 + 0.01))
BT2 TS2 0 V={vdd}*(floor(v(CODE)/4 + 0.01) - 2*floor(v(CODE)/8 + 0.01))
BT1 TS1 0 V={vdd}*(floor(v(CODE)/2 + 0.01) - 2*floor(v(CODE)/4 + 0.01))
BT0 TS0 0 V={vdd}*(floor(v(CODE) + 0.01) - 2*floor(v(CODE)/2 + 0.01))
RT4 TS4 T4 1k
RT3 TS3 T3 1k
RT2 TS2 T2 1k
RT1 TS1 T1 1k
RT0 TS0 T0 1k

Xdut VDDA 0 IREF T4 T3 T2 T1 T0 SINK trim_dac

.nodeset v(VGS1)={vdd-1.9}
.option reltol=1e-6 method=gear gmin=1e-15
.control
set num_threads=1
set numdgt=10
dc VCODE 0 31 1

* DAC current over IREF for every code
let ratio = i(vsense)/1u
let steps = ratio[1,31] - ratio[0,30]
let range_low_pct = 100*(1 - ratio[0])
let range_high_pct = 100*(ratio[31] - 1)
let range_pct = range_low_pct
if range_high_pct < range_low_pct
  let range_pct = range_high_pct
end
let lsb_pct = 100*(ratio[31] - ratio[0])/31
let min_step_lsb = vecmin(steps)*100/lsb_pct
let max_step_lsb = vecmax(steps)*100/lsb_pct
print ratio > dac_ratios.txt

* a code that did not decode, or a DAC that sinks nothing, fails the run
if ratio[16] < 0.5 | ratio[16] > 1.5
  echo "dac_range: code 16 gives $&ratio[16] x IREF"
  quit 1
end
echo "range_low_pct = $&range_low_pct"
echo "range_high_pct = $&range_high_pct"
echo "range_pct = $&range_pct"
echo "lsb_pct = $&lsb_pct"
echo "min_step_lsb = $&min_step_lsb"
echo "max_step_lsb = $&max_step_lsb"
.endc
.end
