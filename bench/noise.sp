* Random jitter estimate from .noise at the comparator decision

.include ../spice/opamp.spice
.include ../spice/track.spice
.include ../spice/ramp.spice
.include ../spice/comp.spice
.include ../spice/dac.spice

vvdd vdd 0 {vdd}
vvrefs vrefs 0 {vref}
rvref vrefs vref 10

* Channel A's tree at code 31, whose ramp runs longest before it crosses, and B's at code 0;
* the vfb tap biases the loop
vtap tap 0 {vdd}
xdac vref tap tap tap tap tap 0 0 0 0 0 vdac vdac_b vfb vdd 0 dac

* Bias with the switched C_BIAS replaced by an rppd of about its average conductance (near
* 5.3 kohm, from the loop bench). Its noise and the opamp's reach the sink through the 5 MHz
* mirror filter and are negligible at the frequencies counted below.
xbias sc sc vfb nbias ncasc ncomp idelay vdd 0 track_bias
xrsc sc 0 0 rppd w=1u l=20.2u b=0
xdelay idelay idelay 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Channel A frozen at the crossing: its sink steered onto its capacitor and its reset off,
* channel B idle. The inductor holds the ramp node at the threshold for the operating point
* and is open for noise, so the sink current noise integrates on the capacitor as it does
* during a real ramp.
xramp vdd 0 nbias ncasc vref ramp ramp_b vdd 0 ramp
ehold hold 0 vdac 0 1
lhold hold ramp 1T

* Noise is referred to a zero-volt source in the comparator's threshold input
vprobe vdac vdacin dc 0 ac 1
xcomp ramp vdacin ncomp out vdd 0 comp
ccmp out 0 10f
xcomp_b ramp_b vdac_b ncomp out_b vdd 0 comp
ccmp_b out_b 0 10f

* Capacitance of the running node, from its impedance at 1 GHz
iprobe 0 ramp dc 0 ac 0

.control
* Slope at this corner: the sink current that the inductor carries over the node's capacitance
op
let isink = abs(i(lhold))
let span = v(vref) - v(vdac)
alter @iprobe[acmag] = 1
alter @vprobe[acmag] = 0
ac lin 1 1g 1g
let ctotal = 1/(2*pi*1e9*mag(v(ramp)))
let slope = op1.isink/ctotal
let tramp = op1.span/slope
let flow = 1/(2*pi*pi*tramp)
set flowhz = "$&flow"
alter @iprobe[acmag] = 0
alter @vprobe[acmag] = 1

* The ramp is reset every cycle, so only noise above about 1/(2 pi^2 T) adds up over the time
* T from the ramp start to the crossing. Noise is taken at the preamplifier's differential
* output, whose resistor loads keep it linear at the crossing while the latching pulse logic
* behind it is not, and it is referred back through the gain at that limit, because the
* preamplifier filters whatever lies beyond its bandwidth. The later stages' noise is divided
* by the preamplifier's gain and is left out.
ac lin 1 $flowhz $flowhz
let gain = mag(v(xcomp.da) - v(xcomp.db))
noise v(xcomp.da, xcomp.db) vprobe dec 20 $flowhz 100g
let vn = onoise_total/ac2.gain
let jitter = vn/ac1.slope*1e12
let vn_uv = vn*1e6
let slope_mv_ps = ac1.slope*1e-9
let ctotal_ff = ac1.ctotal*1e15
let flow_mhz = ac1.flow/1e6
let gain_db = db(ac2.gain)
echo preamplifier_gain_db = $&gain_db
echo slope_mv_per_ps = $&slope_mv_ps
echo node_capacitance_ff = $&ctotal_ff
echo noise_floor_mhz = $&flow_mhz
echo input_noise_uv = $&vn_uv
echo jitter_ps = $&jitter
echo "The jitter figure is an estimate from .noise of the DAC output, ramp sink and comparator at the code-31 crossing, divided by the slope at this corner; ngspice has no periodic noise analysis"
.endc
.end
