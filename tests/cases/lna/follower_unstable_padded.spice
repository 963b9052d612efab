* Deliberate known-unstable test circuit: follower_unstable.spice behind a 20 dB resistive tee pad
* (40.91 ohm series, 10.10 ohm shunt) at each port, inside the subcircuit. The follower still
* oscillates near 22 GHz at tt and 23.5 GHz at fast_cold, because each pad shows it 50 ohm, but the
* pads' loss keeps mu from 0.1 to 50 GHz above 1 (about 1.14 at tt). It is the case that mu passes
* and only the kick can flag. Needs models/inductor.lib.
.subckt lna IN OUT VDD VSS
* input pad
RPA1 IN ta 40.91
RPA2 ta VSS 10.10
RPA3 ta pin 40.91
* output pad
RPB1 pout tb 40.91
RPB2 tb VSS 10.10
RPB3 tb OUT 40.91
* follower_unstable.spice from here, between pin and pout
XCIN pin in1 cap_cmim w=89.39e-6 l=89.39e-6 m=1
XLIN in1 b1 VSS inductor w=5.0e-6 s=2.1e-6 d=35.87e-6 nr_r=1 lroute=1e-10
XCG b1 VSS cap_cmim w=2.4e-6 l=2.4e-6 m=1
XQ1 c1 b1 e1 VSS npn13G2 Nx=4
XRE1 e1 VSS VSS rppd w=10.865e-6 l=1.0e-6 m=1 b=0
XLF c1 b1 VSS inductor w=5.0e-6 s=2.1e-6 d=37.81e-6 nr_r=1 lroute=1e-10
XR1 VDD c1 VSS rppd w=1.0e-6 l=2.11e-6 m=1 b=0
XCC2 c1 b2 cap_cmim w=36.46e-6 l=36.46e-6 m=1
XRR2 VDD vb2 VSS rppd w=1.0e-6 l=4.79e-6 m=1 b=0
XQB2 vb2 vb2 eb2 VSS npn13G2 Nx=1
XREB2 eb2 VSS VSS rppd w=7.71e-6 l=1.0e-6 m=1 b=0
XRB2 vb2 b2 VSS rppd w=1.0e-6 l=1.5e-6 m=1 b=0
XQ2A c2 b2 e2 VSS npn13G2 Nx=8
XQ2B c2 b2 e2 VSS npn13G2 Nx=8
XQ2C c2 b2 e2 VSS npn13G2 Nx=8
XRE2A e2 VSS VSS rppd w=30.85e-6 l=1.0e-6 m=1 b=0
XRE2B e2 VSS VSS rppd w=30.85e-6 l=1.0e-6 m=1 b=0
XR2 VDD c2 VSS rppd w=3.515e-6 l=1.005e-6 m=1 b=0
XBUF c2 pout VDD VSS follower_sketch
.ends

.subckt follower_sketch IN OUT VDD VSS
XCC3 IN x3 cap_cmim w=25.765e-6 l=25.765e-6 m=1
LG x3 b3 1.8n
XRB3 VDD b3 VSS rppd w=1.0e-6 l=15.295e-6 m=1 b=0
XQ3 VDD b3 e3 VSS npn13G2 Nx=10
XMS e3 gs VSS VSS sg13_lv_nmos w=260.0u l=0.13u ng=52 m=1
XRFG g3 gs VSS rppd w=1.0e-6 l=19.19e-6 m=1 b=0
XCFG gs VSS cap_cmim w=25.765e-6 l=25.765e-6 m=1
XMR g3 g3 VSS VSS sg13_lv_nmos w=5.0u l=0.13u ng=1 m=1
XRREF VDD g3 VSS rppd w=1.0e-6 l=10.27e-6 m=1 b=0
XCOUT e3 OUT cap_cmim w=51.585e-6 l=51.585e-6 m=1
.ends
