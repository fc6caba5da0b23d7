* Random jitter estimate from .noise at the comparator decision

.include ../spice/opamp.spice
.include ../spice/track.spice
.include ../spice/ramp.spice
.include ../spice/comp.spice
.include ../spice/dac.spice

vvdd vdd 0 {vdd}
vvrefs vrefs 0 {vref}
rvref vrefs vref 10

* DAC at code 16, mid-window; its vfb tap biases the tracking loop
vd4 dac4 0 {vdd}
vd3 dac3 0 0
vd2 dac2 0 0
vd1 dac1 0 0
vd0 dac0 0 0
xdac vref dac4 dac3 dac2 dac1 dac0 vdac vfb vdd 0 dac

* Bias with the switched C_BIAS replaced by a 6 kohm rppd of the same average conductance.
* Its noise and the opamp's reach the sink through the 5 MHz mirror filter and are negligible
* at the frequencies counted below.
xbias sc sc vfb nbias ncasc ncomp vdd 0 track_bias
xrsc sc 0 0 rppd w=1u l=23u b=0

* Ramp frozen at the crossing: sink steered onto RAMP, reset off. The inductor holds RAMP at
* the threshold for the operating point and is open for noise, so the sink current noise
* integrates on C_RAMP as it does during a real ramp.
xramp vdd nbias ncasc vref ramp vdd 0 ramp
ehold hold 0 vdac 0 1
lhold hold ramp 1T

* Noise is referred to a zero-volt source in the comparator's threshold input
vprobe vdac vdacin dc 0 ac 1
xcomp ramp vdacin ncomp cmpout vdd 0 comp
ccmp cmpout 0 8f

.control
* The ramp is reset every cycle, so only noise above about 1/(2 pi^2 T) adds up over the
* T = 180 ps from ramp start to a mid-window crossing; 280 MHz is the lower limit.
* Output noise is integrated and referred back through the gain at that limit, because the
* comparator itself filters whatever lies beyond its bandwidth.
ac lin 1 280meg 280meg
let gain = mag(v(xcomp.x))
noise v(xcomp.x) vprobe dec 20 280meg 100g
setplot noise2
let vn = onoise_total/ac1.gain
let jitter = vn/0.8e9*1e12
let vn_uv = vn*1e6
let gain_db = db(ac1.gain)
echo comparator_gain_db = $&gain_db
echo input_noise_uv = $&vn_uv
echo jitter_ps = $&jitter
echo "The jitter figure is an estimate from .noise of the DAC output, ramp sink and comparator at the crossing, divided by the nominal 0.8 mV/ps slope; ngspice has no periodic noise analysis"
.endc
.end
