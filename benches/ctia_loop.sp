* CTIA loop gain, phase margin and DC gain
.option reltol=1e-4 method=gear
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../analog/ctia_bias.sp
.include ../analog/ctia.sp
.include ../analog/sample_hold.sp
.param vdd=3.3

* supplies and reference
Vdd vdda 0 {vdd}
Vctia vdda vdda_ctia 0
Vref vref 0 1.0
Vrst rst_drive 0 0
Rrst rst_drive rst 1k

* blocks
Xbias vdda 0 nbias ncas pcas pbias ctia_bias
Xctia vdda_ctia 0 in vout vref rst nbias ncas pcas pbias ctia

* detector, far end tied to VREF
Cdet in vdet 1p
Rdet in vdet 1G
Vdet vdet vref 0
Iph in vdet 20n

* packet source drain at IN
Cpkt in 0 5f
* VOUT's load as in the channel: its wire and the S/H, whose follower drives the column line
Cw_vout vout 0 10f ; wire estimate
* S/H tracking, the lower margin of its two states
Xsh vdda 0 vout sample sampleb nbias shout sample_hold
Vsmp sample 0 {vdd}
Vsmpb sampleb 0 0
Ccol shout 0 1p

* operating-point path, 1e-4 of the Cf admittance at 1 Hz
Lop vout in 1e15

* loop injections
Iinj_in 0 in dc 0 ac 1
Iinj_out 0 vout dc 0 ac 0

.control
set num_threads=1
save v(in) v(vout) i(vdd) i(vctia)
op
let ctia_current_ua = i(vctia)*1e6
let bias_current_ua = -i(vdd)*1e6 - ctia_current_ua
if ctia_current_ua < 4 or ctia_current_ua > 16
  echo "error: CTIA bias current outside 0.5x to 2x of 8 uA"
  quit 1
end

* inject at IN, then at VOUT
ac dec 50 1 1G
alter @iinj_in[acmag]=0
alter @iinj_out[acmag]=1
ac dec 50 1 1G

* return ratio of the amplifier from the two injections
* The runs give the impedance matrix of IN and VOUT. Its non-reciprocal part is the
* amplifier's transconductance, so no ideal element breaks the loop and every load stays.
let z11 = ac1.v(in)
let z21 = ac1.v(vout)
let z12 = v(in)
let z22 = v(vout)
let loop = z12*(z12-z21)/(z11*z22-z12*z12)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
let gain_db = db(z21/z11)

let fu = -1
let pu = 1000
meas ac fu when loop_db=0 fall=1
meas ac pu find loop_ph at=fu
if fu < 0 or pu > 999
  echo "error: loop gain does not cross unity"
  quit 1
end
let dc_gain_db = gain_db[0]
let phase_margin_deg = 180 + pu
let unity_gain_mhz = fu/1e6
echo "dc_gain_db = $&dc_gain_db"
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "ctia_current_ua = $&op1.ctia_current_ua"
echo "bias_current_ua = $&op1.bias_current_ua"
.endc
.end
