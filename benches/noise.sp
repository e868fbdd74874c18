* OBELS output noise estimate at the end of the 40 us run
.param vref=1.0 packets=76 width=100n cf=200f chold=200f

* supplies and reference
VDDA VDDA 0 {vdd}
VREF VREF 0 {vref} ac 1
VVB VB 0 {vref}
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

.csparam npk={packets} tpk={width} cf_v={cf} chold_v={chold}
.option reltol=1e-4
.control
set num_threads=1
set numdgt=10
op
let vnbias = v(NBIAS)
if (vnbias < 0.4) | (vnbias > 1.5)
  echo "noise: CTIA bias is dead, NBIAS = $&vnbias V"
  quit 1
end

* continuous-time noise at VOUT over the run's band
* ngspice has no periodic noise analysis, so the integrator's .noise is taken from 12.5 kHz
* (the 40 us window's lower edge) to 1 GHz, and the sampled terms are added by hand below.
noise v(VOUT) VREF dec 20 12.5k 1G
let ctia_noise = onoise_total
set ctia_noise = "$&ctia_noise"

* gm of M1 from a 1% step of IREF: more current pulls its gate down
op
let i_m1 = i(VVB)
let v_gate = v(VGS1)
set i_m1 = "$&i_m1"
set v_gate = "$&v_gate"
alter IREF dc = 1.01u
op
let gm_m1 = -(i(VVB) - $i_m1)/(v(VGS1) - $v_gate)
if gm_m1 <= 0
  echo "noise: M1 transconductance has the wrong sign"
  quit 1
end

* sampled and by-hand terms
* reset kT/C on Cf, the S/H's kT/C on its hold capacitor, and the packets' own charge noise,
* N x 2kT(2/3)gm(M1)T
let kt = 1.380649e-23*(@rdet[temp] + 273.15)
let ctia_noise_uv = $ctia_noise*1e6
let reset_ktc_uv = sqrt(kt/cf_v)*1e6
let sh_ktc_uv = sqrt(kt/chold_v)*1e6
let packet_noise_uv = sqrt(npk*2*kt*(2/3)*gm_m1*tpk)/cf_v*1e6
let output_noise_uv = sqrt(ctia_noise_uv^2 + reset_ktc_uv^2 + sh_ktc_uv^2 + packet_noise_uv^2)
let m1_gm_ns = gm_m1*1e9
let m1_current_na = $i_m1*1e9
echo "m1_current_na = $&m1_current_na"
echo "m1_gm_ns = $&m1_gm_ns"
echo "ctia_noise_uv = $&ctia_noise_uv"
echo "reset_ktc_uv = $&reset_ktc_uv"
echo "sh_ktc_uv = $&sh_ktc_uv"
echo "packet_noise_uv = $&packet_noise_uv"
echo "output_noise_uv = $&output_noise_uv"
.endc
.end
