* Clock path and DAC bench
.include ../spice/cml2cmos.spice
.include ../spice/qmux.spice
.include ../spice/dac.spice

.csparam supply={vdd}

* supplies, one ammeter a block
Vdd vdd 0 {vdd}
Vsup0 vdd vdd0 0
Vsup90 vdd vdd90 0
Vsup180 vdd vdd180 0
Vsup270 vdd vdd270 0
Vsupmux vdd vddmux 0
Vref refsource 0 {vref}
Rref refsource refpin 10
Vsupref refpin vref 0

* bench CML clocks, 50 ohm sources, 100 ps 0-100% edges (60 ps 20-80%)
Vckip sourceip 0 pulse({vdd-0.45} {vdd-0.15} 0.2n 100p 100p 400p 1n)
Vckin sourcein 0 pulse({vdd-0.15} {vdd-0.45} 0.2n 100p 100p 400p 1n)
Vckqp sourceqp 0 pulse({vdd-0.45} {vdd-0.15} 0.45n 100p 100p 400p 1n)
Vckqn sourceqn 0 pulse({vdd-0.15} {vdd-0.45} 0.45n 100p 100p 400p 1n)
Rckip sourceip ckip 50
Rckin sourcein ckin 50
Rckqp sourceqp ckqp 50
Rckqn sourceqn ckqn 50

* converters
xc0 ckip ckin ck0 vdd0 0 cml2cmos
xc180 ckin ckip ck180 vdd180 0 cml2cmos
xc90 ckqp ckqn ck90 vdd90 0 cml2cmos
xc270 ckqn ckqp ck270 vdd270 0 cml2cmos

* divider, cal-mux and detector inputs with their wiring, on every phase
Cload0 ck0 0 8f
Cload90 ck90 0 8f
Cload180 ck180 0 8f
Cload270 ck270 0 8f

* code source: a CDR stand-in that changes CODE 0.65 ns past each whole
* nanosecond, between the register's sampling edges for these codes. Every
* change is a step of one code or a step forward by a quadrant.
* 0 -> 127 -> 0 -> 31 -> 32 -> 31 -> 63 -> 64 -> 63, then with the late
* comparator 63 -> 64 -> 63 -> 64 -> 127 -> 0 -> 127 -> 0 -> 31 -> 32 -> 31
.param e=30p
Vrst rst_n 0 pwl(0 0 2n 0 {2n+e} {vdd})
Vcode6 code6 0 pwl(0 0 5.65n 0 {5.65n+e} {vdd} 7.65n {vdd} {7.65n+e} 0 17.65n 0 {17.65n+e} {vdd}
+ 19.65n {vdd} {19.65n+e} 0 23.65n 0 {23.65n+e} {vdd} 25.65n {vdd} {25.65n+e} 0
+ 27.65n 0 {27.65n+e} {vdd} 31.65n {vdd} {31.65n+e} 0 33.65n 0 {33.65n+e} {vdd}
+ 35.65n {vdd} {35.65n+e} 0)
Vcode5 code5 0 pwl(0 0 5.65n 0 {5.65n+e} {vdd} 7.65n {vdd} {7.65n+e} 0 11.65n 0 {11.65n+e} {vdd}
+ 13.65n {vdd} {13.65n+e} 0 15.65n 0 {15.65n+e} {vdd} 17.65n {vdd} {17.65n+e} 0
+ 19.65n 0 {19.65n+e} {vdd} 23.65n {vdd} {23.65n+e} 0 25.65n 0 {25.65n+e} {vdd}
+ 27.65n {vdd} {27.65n+e} 0 29.65n 0 {29.65n+e} {vdd} 31.65n {vdd} {31.65n+e} 0
+ 33.65n 0 {33.65n+e} {vdd} 35.65n {vdd} {35.65n+e} 0 39.65n 0 {39.65n+e} {vdd}
+ 41.65n {vdd} {41.65n+e} 0)
Vcodelow codelow 0 pwl(0 0 5.65n 0 {5.65n+e} {vdd} 7.65n {vdd} {7.65n+e} 0 9.65n 0 {9.65n+e} {vdd}
+ 11.65n {vdd} {11.65n+e} 0 13.65n 0 {13.65n+e} {vdd} 17.65n {vdd} {17.65n+e} 0
+ 19.65n 0 {19.65n+e} {vdd} 23.65n {vdd} {23.65n+e} 0 25.65n 0 {25.65n+e} {vdd}
+ 27.65n {vdd} {27.65n+e} 0 29.65n 0 {29.65n+e} {vdd} 31.65n {vdd} {31.65n+e} 0
+ 33.65n 0 {33.65n+e} {vdd} 35.65n {vdd} {35.65n+e} 0 37.65n 0 {37.65n+e} {vdd}
+ 39.65n {vdd} {39.65n+e} 0 41.65n 0 {41.65n+e} {vdd})

* clock path and DAC
xmux ck0 ck90 ck180 ck270 code6 code5 codelow codelow codelow codelow codelow cmpout rst_n cksel
+ dac4 dac3 dac2 dac1 dac0 cmpgated vddmux 0 qmux
xdac vref dac4 dac3 dac2 dac1 dac0 vdac vfb vdd 0 dac
Cramp cksel 0 10f
Cdivider cmpgated 0 5f
Ccomparator vdac 0 10f

* Ramp and comparator stand-in: 0.8 mV/ps from VREF while cksel is high, held
* once cksel falls, and reset from 100 ps after cksel falls until it rises, as
* the ramp's delayed reset does. The comparator sees the real DAC output. Its
* delay is 100 ps, and 150 ps after 21.65 ns, as at the slow corner.
Ecopy ckselcopy 0 cksel 0 1
Rcopy ckselcopy ckselline 50
Tcopy ckselline 0 ckselend 0 z0=50 td=100p
Rcopyend ckselend 0 50
Cstandin ramp 0 1p
Bstandin ramp 0 I = 0.5*(1+tanh((v(cksel)-vdd/2)/0.03))*0.8m*(v(ramp) > 0.1)
+ + 0.25*(1-tanh((v(cksel)-vdd/2)/0.03))*(1-tanh((2*v(ckselend)-vdd/2)/0.03))*(v(ramp)-vref)/20
Bdecide decide 0 V = vdd*0.5*(1+tanh((v(vdac)-v(ramp))/0.004))
Rnominal decide nominalin 50
Tnominal nominalin 0 nominalout 0 z0=50 td=100p
Rnominalend nominalout 0 50
Rlate decide latein 50
Tlate latein 0 lateout 0 z0=50 td=150p
Rlateend lateout 0 50
Bcmpout cmpout 0 V = time < 21.65n ? 2*v(nominalout) : 2*v(lateout)

.ic v(ramp)={vref}
.tran 10p 44n

.control
run
let vh = supply/2

* phase skew with the 250 ps spacing removed, four cycles averaged
let off90 = 0
let off180 = 0
let off270 = 0
let k = 1
while k <= 4
  let t0 = -1
  let t90 = -1
  let t180 = -1
  let t270 = -1
  meas tran t0 when v(ck0)=$&vh rise=$&k from=4n
  meas tran t90 when v(ck90)=$&vh rise=1 from=$&t0
  meas tran t180 when v(ck180)=$&vh rise=1 from=$&t0
  meas tran t270 when v(ck270)=$&vh rise=1 from=$&t0
  if t0 < 0 | t90 < 0 | t180 < 0 | t270 < 0
    echo phase edge missing
    quit 1
  end
  let off90 = off90 + (t90 - t0 - 250p)/4
  let off180 = off180 + (t180 - t0 - 500p)/4
  let off270 = off270 + (t270 - t0 - 750p)/4
  let k = k + 1
end
let offsets = vector(4)*0
let offsets[1] = off90
let offsets[2] = off180
let offsets[3] = off270
let skew_ps = (maximum(offsets) - minimum(offsets))*1e12
print skew_ps

* supply currents over eight whole cycles
meas tran i0 avg i(Vsup0) from=4n to=12n
meas tran i90 avg i(Vsup90) from=4n to=12n
meas tran i180 avg i(Vsup180) from=4n to=12n
meas tran i270 avg i(Vsup270) from=4n to=12n
meas tran imux avg i(Vsupmux) from=4n to=12n
meas tran iref avg i(Vsupref) from=4n to=12n
let currents = vector(4)*0
let currents[0] = i0
let currents[1] = i90
let currents[2] = i180
let currents[3] = i270
let converter_ua = maximum(currents)*1e6
let qmux_ua = imux*1e6
let dac_ua = iref*1e6
print converter_ua qmux_ua dac_ua

* edges on cksel and cmpgated after reset release, the narrowest cksel high
* pulse, and the nearest register sampling edge to a code change
let c = v(cksel)
let g = v(cmpgated)
let t = time
let n = length(t)
let codetimes = vector(18)
let codetimes[0] = 5.65e-9
let codetimes[1] = 7.65e-9
let codetimes[2] = 9.65e-9
let codetimes[3] = 11.65e-9
let codetimes[4] = 13.65e-9
let codetimes[5] = 15.65e-9
let codetimes[6] = 17.65e-9
let codetimes[7] = 19.65e-9
let codetimes[8] = 23.65e-9
let codetimes[9] = 25.65e-9
let codetimes[10] = 27.65e-9
let codetimes[11] = 29.65e-9
let codetimes[12] = 31.65e-9
let codetimes[13] = 33.65e-9
let codetimes[14] = 35.65e-9
let codetimes[15] = 37.65e-9
let codetimes[16] = 39.65e-9
let codetimes[17] = 41.65e-9
let lastrise = -1
let lastfall = -1
let gcount = 0
let extra_edges = 0
let lost_edges = 0
let extra_gated = 0
let lost_gated = 0
let forward_steps = 0
let back_steps = 0
let late_extra_edges = 0
let minreset = 1
let lateminreset = 1
let minhigh = 1
let margin = 1
let i = 1
while i < n
  if t[i] > 2.5e-9
    if c[i-1] < vh & c[i] >= vh
      let tr = t[i-1] + (vh - c[i-1])*(t[i] - t[i-1])/(c[i] - c[i-1])
      if lastrise > 0
        let gap = tr - lastrise
        if gap < 0.65e-9
          let extra_edges = extra_edges + 1
          if tr > 21.65e-9
            let late_extra_edges = late_extra_edges + 1
          end
        end
        if gap > 1.35e-9
          let lost_edges = lost_edges + 1
        end
        if abs(gap - 1.25e-9) < 0.1e-9
          let forward_steps = forward_steps + 1
        end
        if abs(gap - 0.75e-9) < 0.1e-9
          let back_steps = back_steps + 1
        end
        if gcount = 0
          let lost_gated = lost_gated + 1
        end
        if gcount > 1
          let extra_gated = extra_gated + gcount - 1
        end
      end
      if lastfall > 0
        if tr - lastfall < minreset
          let minreset = tr - lastfall
        end
        if tr > 21.65e-9 & tr - lastfall < lateminreset
          let lateminreset = tr - lastfall
        end
      end
      let lastrise = tr
      let gcount = 0
    end
    if c[i-1] >= vh & c[i] < vh
      let lastfall = t[i-1] + (vh - c[i-1])*(t[i] - t[i-1])/(c[i] - c[i-1])
      if lastrise > 0 & lastfall - lastrise < minhigh
        let minhigh = lastfall - lastrise
      end
    end
    if g[i-1] < vh & g[i] >= vh
      let gcount = gcount + 1
      let tg = t[i-1] + (vh - g[i-1])*(t[i] - t[i-1])/(g[i] - g[i-1])
      let k = 0
      while k < 18
        if tg < codetimes[k] & codetimes[k] - tg < margin
          let margin = codetimes[k] - tg
        end
        if tg > codetimes[k] + 30e-12 & tg - codetimes[k] - 30e-12 < margin
          let margin = tg - codetimes[k] - 30e-12
        end
        if tg >= codetimes[k] & tg <= codetimes[k] + 30e-12
          let margin = 0
        end
        let k = k + 1
      end
    end
  end
  let i = i + 1
end
let min_reset_ps = minreset*1e12
let late_min_reset_ps = lateminreset*1e12
let min_high_ps = minhigh*1e12
let code_margin_ps = margin*1e12
print extra_edges lost_edges extra_gated lost_gated forward_steps back_steps
print min_reset_ps late_min_reset_ps late_extra_edges min_high_ps code_margin_ps

* DAC full-scale steps: time from the DAC bits' change to the last sample
* more than 1 LSB away from the value 1.4 ns later, before the next capture
let d = v(dac4)
let vd = v(vdac)
let changes = vector(17)
let changes[0] = 5.65e-9
let changes[1] = 7.65e-9
let changes[2] = 9.65e-9
let changes[3] = 11.65e-9
let changes[4] = 13.65e-9
let changes[5] = 17.65e-9
let changes[6] = 19.65e-9
let changes[7] = 23.65e-9
let changes[8] = 25.65e-9
let changes[9] = 27.65e-9
let changes[10] = 29.65e-9
let changes[11] = 31.65e-9
let changes[12] = 33.65e-9
let changes[13] = 35.65e-9
let changes[14] = 37.65e-9
let changes[15] = 39.65e-9
let changes[16] = 41.65e-9
let settle = 0
let found = 0
let i = 1
let j = 0
while j < 17
  let start = -1
  while start < 0 & i < n
    if t[i] > changes[j] & (d[i-1] - vh)*(d[i] - vh) <= 0
      let start = i
    end
    let i = i + 1
  end
  if start < 0
    break
  end
  let last = start
  while last < n - 1 & t[last] < t[start] + 1.4e-9
    let last = last + 1
  end
  let final = vd[last]
  let out = start
  let k = start
  while k < last
    if abs(vd[k] - final) > 6.25e-3
      let out = k
    end
    let k = k + 1
  end
  if t[out] - t[start] > settle
    let settle = t[out] - t[start]
  end
  let found = found + 1
  let j = j + 1
end
if found < 17
  echo DAC step missing
  quit 1
end
let dac_settle_ps = settle*1e12
print dac_settle_ps
.endc
.end
