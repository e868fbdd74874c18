* OBELS periphery trim range at a pixel

* supplies, IREF and the column's static lines
.include analog/packet_source.sp
.param iref=6u units=60
VDDA VDDA 0 {vdd}
VDDM VDDM 0 {vdd}
IREF VDDA IREF {iref}
VREF VREF 0 1.0
VDDL VDDL 0 {vddl}
VRST RST 0 0
VSAMPLE SAMPLE 0 0
VSAMPLEB SAMPLEB 0 {vdd}
VREAD READ 0 1.5

* one pixel's M1 on VGS1, D held at VB by M3
VB VB 0 1.0
VIN IN 0 1.0
VPH PH 0 0
VPHB PHB 0 {vdd}
VSENSE VBS VB 0
Xsrc VDDM IN VBS PH PHB VGS1 packet_source

* M1's current over its nominal IREF/60, the diode's units to M1's one
BRATIO RATIO 0 V=i(VSENSE)*{units}/{iref}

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

Xper VDDA VDDM 0 IREF T4 T3 T2 T1 T0 VGS1 NBIAS NCAS PCAS PBIAS READ VREF VDDL RST SAMPLE
+ SAMPLEB periphery

.nodeset v(VGS1)={vdd-1.9}
.option reltol=1e-6 method=gear gmin=1e-15
.control
set num_threads=1
set numdgt=10
dc VCODE 0 31 1

* range at codes 0 and 31
let ratio = v(RATIO)
let range_low_pct = 100*(1 - ratio[0])
let range_high_pct = 100*(ratio[31] - 1)
let range_pct = range_low_pct
if range_high_pct < range_low_pct
  let range_pct = range_high_pct
end
let mid_ratio = ratio[16]

* a code that did not decode, or a source that carries nothing, fails the run
if ratio[16] < 0.5 | ratio[16] > 1.5
  echo "periphery_range: code 16 gives $&ratio[16] x IREF/60"
  quit 1
end
echo "range_low_pct = $&range_low_pct"
echo "range_high_pct = $&range_high_pct"
echo "range_pct = $&range_pct"
echo "mid_ratio = $&mid_ratio"
.endc
.end
