* OBELS column common noise

.include analog/column_lines.sp
.param vref=1.0 packets=76 width=100n cf=200f chold=200f

* supplies, reference and trim at mid code
VDDA VDDA 0 {vdd}
VDDM VDDM 0 {vdd}
VREF VREF 0 {vref} ac 1
IREF VDDA IREF 6u
VT4 T4 0 {vdd}
VT3 T3 0 0
VT2 T2 0 0
VT1 T1 0 0
VT0 T0 0 0
VPH PH 0 0
VPHB PHB 0 {vdd}
VIN IN 0 {vref}

* periphery
XDAC VDDA 0 IREF T4 T3 T2 T1 T0 VGS1 trim_dac
XREF VDDM VGS1 source_reference
CG VGS1 0 {16*c_pitch} ; wire estimate

* pixels 0 and 15, each M1's current sensed at 1 V per A
* Between pulses M3 is on, so all of M1's current, with the diode's and the DAC's noise that it
* mirrors, flows into its own VB.
VVBA VBA 0 {vref}
VVBB VBB 0 {vref}
HMA IMA 0 VVBA 1
HMB IMB 0 VVBB 1
XSA VDDM IN VBA PH PHB VGS1 packet_source
XSB VDDM IN VBB PH PHB VGS1 packet_source

* the fourteen other gates on VGS1
XS1 VDDM IN VREF PH PHB VGS1 packet_source
XS2 VDDM IN VREF PH PHB VGS1 packet_source
XS3 VDDM IN VREF PH PHB VGS1 packet_source
XS4 VDDM IN VREF PH PHB VGS1 packet_source
XS5 VDDM IN VREF PH PHB VGS1 packet_source
XS6 VDDM IN VREF PH PHB VGS1 packet_source
XS7 VDDM IN VREF PH PHB VGS1 packet_source
XS8 VDDM IN VREF PH PHB VGS1 packet_source
XS9 VDDM IN VREF PH PHB VGS1 packet_source
XS10 VDDM IN VREF PH PHB VGS1 packet_source
XS11 VDDM IN VREF PH PHB VGS1 packet_source
XS12 VDDM IN VREF PH PHB VGS1 packet_source
XS13 VDDM IN VREF PH PHB VGS1 packet_source
XS14 VDDM IN VREF PH PHB VGS1 packet_source

* one pixel's integrator with its detector, RST open
XBIAS VDDA 0 NBIAS NCAS PCAS PBIAS ctia_bias
XCTIA VDDA 0 CIN VOUT VREF RST NBIAS NCAS PCAS PBIAS ctia
VRST RST 0 0
CDET CIN VDET 1p
RDET CIN VDET 1G
VDET VDET VREF 0
LOP VOUT CIN 1e15 ; operating-point path only
CSH VOUT 0 20f

.nodeset v(VOUT)={vref} v(CIN)={vref} v(VGS1)={vdd-1.9} v(IREF)=0.9
+ v(NBIAS)=0.79 v(NCAS)=1.19 v(PCAS)={vdd-1.25} v(PBIAS)={vdd-0.82}
.csparam npk={packets} tpk={width} cf_v={cf} chold_v={chold}
.option reltol=1e-4
.option sparse ; KLU has no .noise in ngspice 45
.control
set num_threads=1
set numdgt=10
set wr_vecnames
set wr_singlescale
op
let i_a = i(VVBA)
let i_b = i(VVBB)
if (i_a <= 0) | (i_b <= 0)
  echo "column_noise: an M1 sends no current into its VB"
  quit 1
end
let vgs1 = v(VGS1)
echo "vgs1_v = $&vgs1"
let i_a_na = i_a*1e9
set i_a_na = "$&i_a_na"

* the CTIA's noise at VOUT over a frame's band
noise v(VOUT) VREF dec 20 100 1G
let ctia_noise = onoise_total
set ctia_noise = "$&ctia_noise"

* pixel 0's M1 current, then the difference of the two
noise v(IMA) VREF dec 40 100 1G
setplot previous
wrdata column_noise_a.txt onoise_spectrum
noise v(IMA,IMB) VREF dec 40 100 1G
setplot previous
wrdata column_noise_ab.txt onoise_spectrum

* reads
let kt = 1.380649e-23*(@rdet[temp] + 273.15)
let ctia_noise_uv = $ctia_noise*1e6
let reset_ktc_uv = sqrt(kt/cf_v)*1e6
let sh_ktc_uv = sqrt(kt/chold_v)*1e6
let m1_current_na = $i_a_na
let packets = npk
let width_s = tpk
let cf_f = cf_v
print ctia_noise_uv reset_ktc_uv sh_ktc_uv m1_current_na packets width_s cf_f > column_noise_reads.txt
echo "m1_current_na = $&m1_current_na"
.endc
.end
