* OBELS whole-channel residue run
.include benches/channel_fixture.sp
.param vref=1.0 iph=20n code=12452
.param trim=16 trim_prev=16

* schedule, all on falling clock edges (multiples of 100 ns)
* (a) RST opens at ta with the photocurrent on; reads at ta+0.5u and ta+8.5u give the slope.
* The photocurrent stops, then 16 packets at 1.9 MHz walk VOUT back down the same window.
* CODE goes to 0 synchronously after the 16th pulse, so that pulse runs its full clock.
.param ta=3u ts0=3.5u ts1=11.5u tdark=11.6u tc1=12.0u tp0=12.5u trel_a=12.6u tstop_a=21.2u
+ tp1=22.1u
* (b) RST and RST_N open together at trel with the photocurrent on; CODE goes to 0 at trel+40u.
.param treset=22.3u tc2=22.5u tvres=24.2u trel=24.5u tstop=64.5u tread=64.8u tend=65.2u
.include benches/residue_run.sp
.end
