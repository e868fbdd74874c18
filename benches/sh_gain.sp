* OBELS sample-and-hold gain at the trim read levels
.include benches/channel_fixture.sp
.param vref=1.0 code=0
.param trim=16 trim_prev=16

* VREF steps by -0.1 V twice with RST closed, so VOUT follows it over the dark read range
VREF VREFS 0 PWL(0 {vref} 6u {vref} 6.01u {vref-0.1} 12u {vref-0.1} 12.01u {vref-0.2})
IPH IN VDET 0
VEN EN 0 0
VRSTN RSTNS 0 0
VRST RSTS 0 {vdd}

* SAMPLE windows of 0.8 us, as in the packet reads, falling at 5, 11 and 17 us
VSMP SMPS 0 PWL(0 {vdd} 100n {vdd} 101n 0
+ 4.2u 0 4.201u {vdd} 5u {vdd} 5.001u 0
+ 10.2u 0 10.201u {vdd} 11u {vdd} 11.001u 0
+ 16.2u 0 16.201u {vdd} 17u {vdd} 17.001u 0)
VSMPB SMPBS 0 PWL(0 0 100n 0 101n {vdd}
+ 4.2u {vdd} 4.201u 0 5u 0 5.001u {vdd}
+ 10.2u {vdd} 10.201u 0 11u 0 11.001u {vdd}
+ 16.2u {vdd} 16.201u 0 17u 0 17.001u {vdd})

.option reltol=1e-4 method=gear gmin=1e-15
.control
set num_threads=1
set numdgt=10
save v(VOUT) v(SHOUT) v(xch.NBIAS)
tran 2n 17.6u 0 20n

meas tran vnbias find v(xch.NBIAS) at=0.4u
if (vnbias < 0.4) | (vnbias > 1.5)
  echo "sh_gain: CTIA bias is dead, NBIAS = $&vnbias V"
  quit 1
end

* VOUT where SAMPLE falls, SHOUT 0.5 us later
meas tran vin0 find v(VOUT) at=5u
meas tran vin1 find v(VOUT) at=11u
meas tran vin2 find v(VOUT) at=17u
meas tran sh0 find v(SHOUT) at=5.5u
meas tran sh1 find v(SHOUT) at=11.5u
meas tran sh2 find v(SHOUT) at=17.5u
let gain_at_vref = (sh0 - sh1)/(vin0 - vin1)
let gain_below_vref = (sh1 - sh2)/(vin1 - vin2)
let sh_gain = (sh0 - sh2)/(vin0 - vin2)
let gain_match_pct = abs(gain_at_vref - gain_below_vref)/sh_gain*100
print vin0 vin1 vin2 sh0 sh1 sh2 > sh_reads.txt
echo "sh_gain = $&sh_gain"
echo "gain_at_vref = $&gain_at_vref"
echo "gain_below_vref = $&gain_below_vref"
echo "gain_match_pct = $&gain_match_pct"
.endc
.end
