* OBELS whole-channel residue run at the maximum packet rate
.include benches/channel_fixture.sp
.param vref=1.0 iph=50n code=32768
.param trim=16 trim_prev=16

* schedule, all on falling clock edges (multiples of 100 ns)
* (a) RST opens at ta with the photocurrent on; reads at ta+0.5u and ta+3.7u give the slope,
* so that VOUT moves about 0.8 V as in the 20 nA run. The photocurrent stops, then 16 packets
* at 5 MHz walk VOUT back down the same window. The accumulator leaves reset at trel_a, so
* the first carry comes at trel_a+150n and the 16th ends at trel_a+3.25u; CODE goes to 0
* inside it.
.param ta=3u ts0=3.5u ts1=6.7u tdark=6.8u tc1=7.2u tp0=7.7u trel_a=7.8u tstop_a=11.0u
+ tp1=11.9u
* (b) RST and RST_N open together at trel with the photocurrent on; CODE goes to 0 at trel+40u,
* inside the 200th pulse.
.param treset=12.1u tc2=12.3u tvres=14.0u trel=14.3u tstop=54.3u tread=54.6u tend=55.0u
.include benches/residue_run.sp
.end
