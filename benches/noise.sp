* OBELS output noise estimate at the end of the 40 us run
.param vref=1.0 packets=76 width=100n cf=200f chold=200f

* supplies and reference
VDDA VDDA 0 {vdd}
VREF VREF 0 {vref} ac 1
VVB VB 0 {vref}
HM1 IM1 0 VVB 1 ; M1's drain current as a voltage, 1 V per A
IREF VDDA IREF 1u

* integrator with its detector, RST open
XBIAS VDDA 0 NBIAS NCAS PCAS PBIAS ctia_bias
XCTIA VDDA 0 IN VOUT VREF RST NBIAS NCAS PCAS PBIAS ctia
VRST RST 0 0
CDET IN VDET 1p
RDET IN VDET 1G
VDET VDET VREF 0
LOP VOUT IN 1e15 ; operating-point path only, 1e-4 of Cf's admittance at 1 Hz

* packet source between pulses: M3 on, M2 off, trim at mid code
* All of M1's current, and the noise of the diode and DAC that it mirrors, flows into VVB.
XSUB VDDA IN VB PH PHB VGS1 subtractor
VPH PH 0 0
VPHB PHB 0 {vdd}
XDAC VDDA 0 IREF T4 T3 T2 T1 T0 VGS1 trim_dac
VT4 T4 0 {vdd}
VT3 T3 0 0
VT2 T2 0 0
VT1 T1 0 0
VT0 T0 0 0

* sample-and-hold input and wire
CSH VOUT 0 20f

* operating point
* Start at the op's levels at tt, within 0.1 V of those at ss and ff; without them the ss op
* of some CTIA sizes fell back to a transient op.
.nodeset v(VOUT)={vref} v(IN)={vref} v(VGS1)={vdd-1.88} v(IREF)=0.76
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
let vnbias = v(NBIAS)
if (vnbias < 0.4) | (vnbias > 1.5)
  echo "noise: CTIA bias is dead, NBIAS = $&vnbias V"
  quit 1
end
let i_m1 = i(VVB)
if i_m1 <= 0
  echo "noise: M1 sends no current into VB"
  quit 1
end
set i_m1 = "$&i_m1"

* continuous-time noise at VOUT over the run's band
* ngspice has no periodic noise analysis, so the integrator's .noise is taken from 12.5 kHz
* (the 40 us window's lower edge) to 1 GHz, and the sampled terms are added by obels.noise.
noise v(VOUT) VREF dec 20 12.5k 1G
let ctia_noise = onoise_total
set ctia_noise = "$&ctia_noise"

* M1's drain current noise, in A/sqrt(Hz) at IM1
noise v(IM1) VREF dec 40 1k 1G
setplot previous
wrdata noise_m1.txt onoise_spectrum

* sampled terms and the reads
let kt = 1.380649e-23*(@rdet[temp] + 273.15)
let ctia_noise_uv = $ctia_noise*1e6
let reset_ktc_uv = sqrt(kt/cf_v)*1e6
let sh_ktc_uv = sqrt(kt/chold_v)*1e6
let m1_current_na = $i_m1*1e9
let packets = npk
let width_s = tpk
let cf_f = cf_v
print ctia_noise_uv reset_ktc_uv sh_ktc_uv m1_current_na packets width_s cf_f > noise_reads.txt
echo "m1_current_na = $&m1_current_na"
.endc
.end
