* Clock path, quadrant multiplexer and DAC bench
.include ../spice/cml2cmos.spice
.include ../spice/qmux.spice
.include ../spice/dac.spice

.csparam supply={vdd}
.param t1={vdd < 1.15 ? 284p : vdd > 1.25 ? 120p : 180p}
.param tcomp={vdd < 1.15 ? 400p : vdd > 1.25 ? 170p : 250p}
.csparam t1={t1}
.csparam tcomp={tcomp}

* supplies
Vdd vdd 0 {vdd}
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
xc0 ckip ckin ck0 vdd 0 cml2cmos
xc180 ckin ckip ck180 vdd 0 cml2cmos
xc90 ckqp ckqn ck90 vdd 0 cml2cmos
xc270 ckqn ckqp ck270 vdd 0 cml2cmos

* divider, cal-mux and detector inputs with their wiring, on every phase
Cload0 ck0 0 8f
Cload90 ck90 0 8f
Cload180 ck180 0 8f
Cload270 ck270 0 8f

* multiplexer and DAC
Vrst rst_n 0 pwl(0 0 2n 0 2.03n {vdd})
xmux ck0 ck90 ck180 ck270 code6 code5 code4 code3 code2 code1 code0 cmp_a cmp_b rst_n start_a start_b
+ tapa4 tapa3 tapa2 tapa1 tapa0 tapb4 tapb3 tapb2 tapb1 tapb0 cmpgated vddmux 0 qmux
xdac vref tapa4 tapa3 tapa2 tapa1 tapa0 tapb4 tapb3 tapb2 tapb1 tapb0 vdac_a vdac_b vfb vdd 0 dac
Cstarta start_a 0 50f
Cstartb start_b 0 50f
Cdivider cmpgated 0 5f
Ccomparatora vdac_a 0 60f
Ccomparatorb vdac_b 0 60f

* Ramp and comparator stand-ins, one a channel. A ramp leaves VREF t1 - 60 ps
* after its start rises and falls at 0.8 mV/ps, so it crosses tap c at
* t1 + c*7.8125 ps against the real VDAC. It is reset when its start falls.
* The comparator is high while the ramp is below VDAC, delayed by tcomp.
* lost_a holds channel A's comparator low for one crossing near 40 ns.
Vlost lost_a 0 pwl(0 0 39.9n 0 39.91n 1 41.9n 1 41.91n 0)

Bstarta startcopy_a 0 V = v(start_a)
Rdeparta startcopy_a departin_a 50
Tdeparta departin_a 0 departout_a 0 z0=50 td={t1-60p}
Rdepartenda departout_a 0 50
Crampa ramp_a 0 1p
Brampa ramp_a 0 I = (v(start_a) > vdd/2)*(2*v(departout_a) > vdd/2)*0.8m*(v(ramp_a) > 0.1) + (v(start_a) < vdd/2)*(v(ramp_a)-v(vref))/20
Bdecidea decide_a 0 V = vdd*0.5*(1+tanh((v(vdac_a)-v(ramp_a))/0.004)) * (1-v(lost_a))
Rdecidea decide_a decidein_a 50
Tdecidea decidein_a 0 decideout_a 0 z0=50 td={tcomp}
Rdecideenda decideout_a 0 50
Bcmpa cmpraw_a 0 V = vdd*(2*v(decideout_a) > vdd/2)
Rcmpa cmpraw_a cmp_a 1k
Ccmpa cmp_a 0 20f

Bstartb startcopy_b 0 V = v(start_b)
Rdepartb startcopy_b departin_b 50
Tdepartb departin_b 0 departout_b 0 z0=50 td={t1-60p}
Rdepartendb departout_b 0 50
Crampb ramp_b 0 1p
Brampb ramp_b 0 I = (v(start_b) > vdd/2)*(2*v(departout_b) > vdd/2)*0.8m*(v(ramp_b) > 0.1) + (v(start_b) < vdd/2)*(v(ramp_b)-v(vref))/20
Bdecideb decide_b 0 V = vdd*0.5*(1+tanh((v(vdac_b)-v(ramp_b))/0.004))
Rdecideb decide_b decidein_b 50
Tdecideb decidein_b 0 decideout_b 0 z0=50 td={tcomp}
Rdecideendb decideout_b 0 50
Bcmpb cmpraw_b 0 V = vdd*(2*v(decideout_b) > vdd/2)
Rcmpb cmpraw_b cmp_b 1k
Ccmpb cmp_b 0 20f

* CDR stand-in: a count of gated edges, taken 200 ps after each (next), picks
* the next code from the sequence, so CODE changes once a cycle.
Bgatedcopy gatedcopy 0 V = v(cmpgated)
Rgatedcopy gatedcopy gatedin2 50
Tgated gatedin2 0 gatedout 0 z0=50 td=200p
Rgatedend gatedout 0 50
Bnext next 0 I = -0.5*(1+tanh((2*v(gatedout)-vdd/2)/0.03))*(v(count)+1-v(next))/100*(v(rst_n) > vdd/2) + (v(next))/100*(v(rst_n) < vdd/2)
Cnext next 0 0.1p
Bcount count 0 I = -0.5*(1-tanh((2*v(gatedout)-vdd/2)/0.03))*(v(next)-v(count))/100*(v(rst_n) > vdd/2) + (v(count))/100*(v(rst_n) < vdd/2)
Ccount count 0 0.1p
Bcode code 0 V = v(next)<0.5 ? 0 : v(next)<1.5 ? 0 : v(next)<2.5 ? 0 : v(next)<3.5 ? 0 : v(next)<4.5 ? 32 : v(next)<5.5 ? 31 : v(next)<6.5 ? 31 : v(next)<7.5 ? 31 : v(next)<8.5 ? 31 : v(next)<9.5 ? 32 : v(next)<10.5 ? 33 : v(next)<11.5 ? 32 : v(next)<12.5 ? 31 : v(next)<13.5 ? 63 : v(next)<14.5 ? 64 : v(next)<15.5 ? 63 : v(next)<16.5 ? 64 : v(next)<17.5 ? 96 : v(next)<18.5 ? 95 : v(next)<19.5 ? 96 : v(next)<20.5 ? 95 : v(next)<21.5 ? 127 : v(next)<22.5 ? 0 : v(next)<23.5 ? 127 : v(next)<24.5 ? 0 : v(next)<25.5 ? 1 : v(next)<26.5 ? 0 : v(next)<27.5 ? 0 : v(next)<28.5 ? 0 : v(next)<29.5 ? 0 : v(next)<30.5 ? 0 : v(next)<31.5 ? 0 : v(next)<32.5 ? 0 : v(next)<33.5 ? 0 : v(next)<34.5 ? 0 : v(next)<35.5 ? 0 : v(next)<36.5 ? 0 : 0
Bbit0 bit0 0 V = vdd*(floor(v(code)/1+0.01) - 2*floor(v(code)/2+0.005) > 0.5)
Rbit0 bit0 code0 1k
Cbit0 code0 0 20f
Bbit1 bit1 0 V = vdd*(floor(v(code)/2+0.01) - 2*floor(v(code)/4+0.005) > 0.5)
Rbit1 bit1 code1 1k
Cbit1 code1 0 20f
Bbit2 bit2 0 V = vdd*(floor(v(code)/4+0.01) - 2*floor(v(code)/8+0.005) > 0.5)
Rbit2 bit2 code2 1k
Cbit2 code2 0 20f
Bbit3 bit3 0 V = vdd*(floor(v(code)/8+0.01) - 2*floor(v(code)/16+0.005) > 0.5)
Rbit3 bit3 code3 1k
Cbit3 code3 0 20f
Bbit4 bit4 0 V = vdd*(floor(v(code)/16+0.01) - 2*floor(v(code)/32+0.005) > 0.5)
Rbit4 bit4 code4 1k
Cbit4 code4 0 20f
Bbit5 bit5 0 V = vdd*(floor(v(code)/32+0.01) - 2*floor(v(code)/64+0.005) > 0.5)
Rbit5 bit5 code5 1k
Cbit5 code5 0 20f
Bbit6 bit6 0 V = vdd*(floor(v(code)/64+0.01) - 2*floor(v(code)/128+0.005) > 0.5)
Rbit6 bit6 code6 1k
Cbit6 code6 0 20f

.save v(ck0) v(ck90) v(ck180) v(ck270) v(start_a) v(start_b) v(cmpgated) v(cmp_a) v(cmp_b) v(decide_a) v(decide_b)
.save v(xmux.qclk) v(xmux.hclk) v(xmux.gated_a) v(xmux.gated_b) v(xmux.sel0) v(xmux.sel1) v(xmux.sel2) v(xmux.sel3)
.save v(tapa0) v(tapa1) v(tapa2) v(tapa3) v(tapa4) v(tapb0) v(tapb1) v(tapb2) v(tapb3) v(tapb4)
.save v(vdac_a) v(vdac_b) v(vref) v(lost_a) i(Vsupmux)

.tran 2p 48n 0 10p

.control
run
rusage cputime
let vh = supply/2
let t = time
let n = length(t)
let tlost0 = 39.9e-9
let tlost1 = 41.9e-9

let codes = vector(38)
let codes[0] = 0
let codes[1] = 0
let codes[2] = 0
let codes[3] = 0
let codes[4] = 32
let codes[5] = 31
let codes[6] = 31
let codes[7] = 31
let codes[8] = 31
let codes[9] = 32
let codes[10] = 33
let codes[11] = 32
let codes[12] = 31
let codes[13] = 63
let codes[14] = 64
let codes[15] = 63
let codes[16] = 64
let codes[17] = 96
let codes[18] = 95
let codes[19] = 96
let codes[20] = 95
let codes[21] = 127
let codes[22] = 0
let codes[23] = 127
let codes[24] = 0
let codes[25] = 1
let codes[26] = 0
let codes[27] = 0
let codes[28] = 0
let codes[29] = 0
let codes[30] = 0
let codes[31] = 0
let codes[32] = 0
let codes[33] = 0
let codes[34] = 0
let codes[35] = 0
let codes[36] = 0
let codes[37] = 0

* edge lists in one pass
let wck = vector(4)
let w0 = v(ck0)
let w1 = v(ck90)
let w2 = v(ck180)
let w3 = v(ck270)
let wsa = v(start_a)
let wsb = v(start_b)
let wga = v(xmux.gated_a)
let wgb = v(xmux.gated_b)
let wgo = v(cmpgated)
let wqclk = v(xmux.qclk)
let whclk = v(xmux.hclk)
let wda = v(decide_a)
let wdb = v(decide_b)
let ws0 = v(xmux.sel0)
let ws1 = v(xmux.sel1)
let ws2 = v(xmux.sel2)
let ws3 = v(xmux.sel3)
let wta = (v(tapa0) gt vh) + 2*(v(tapa1) gt vh) + 4*(v(tapa2) gt vh) + 8*(v(tapa3) gt vh) + 16*(v(tapa4) gt vh)
let wtb = (v(tapb0) gt vh) + 2*(v(tapb1) gt vh) + 4*(v(tapb2) gt vh) + 8*(v(tapb3) gt vh) + 16*(v(tapb4) gt vh)
let wva = v(vdac_a)
let wvb = v(vdac_b)
let wref = v(vref)
let m = 120
let rph = vector(4*m)*0
let np0 = 0
let np1 = 0
let np2 = 0
let np3 = 0
let rsa = vector(m)*0
let fsa = vector(m)*0
let rsb = vector(m)*0
let fsb = vector(m)*0
let nsa = 0
let msa = 0
let nsb = 0
let msb = 0
let rga = vector(m)*0
let rgb = vector(m)*0
let nga = 0
let ngb = 0
let rgo = vector(m)*0
let fgo = vector(m)*0
let ngo = 0
let mgo = 0
let rq = vector(m)*0
let nq = 0
let rh = vector(m)*0
let nh = 0
let rsel = vector(4*m)*0
let nsel = 0
let xa = vector(m)*0
let xai = vector(m)*0
let nxa = 0
let xb = vector(m)*0
let xbi = vector(m)*0
let nxb = 0
let cta = vector(m)*0
let ctai = vector(m)*0
let ctafs = vector(m)*0
let ncta = 0
let ctb = vector(m)*0
let ctbi = vector(m)*0
let ctbfs = vector(m)*0
let nctb = 0
let above_mv = -1000
let lasta = 0
let lastb = 0
let i = 1
while i < n
  let dt = t[i] - t[i-1]
  if t[i] > 2.1e-9
    if w0[i-1] < vh & w0[i] >= vh
      let rph[0*m + np0] = t[i-1] + (vh - w0[i-1])*dt/(w0[i] - w0[i-1])
      let np0 = np0 + 1
    end
    if w1[i-1] < vh & w1[i] >= vh
      let rph[1*m + np1] = t[i-1] + (vh - w1[i-1])*dt/(w1[i] - w1[i-1])
      let np1 = np1 + 1
    end
    if w2[i-1] < vh & w2[i] >= vh
      let rph[2*m + np2] = t[i-1] + (vh - w2[i-1])*dt/(w2[i] - w2[i-1])
      let np2 = np2 + 1
    end
    if w3[i-1] < vh & w3[i] >= vh
      let rph[3*m + np3] = t[i-1] + (vh - w3[i-1])*dt/(w3[i] - w3[i-1])
      let np3 = np3 + 1
    end
    if wsa[i-1] < vh & wsa[i] >= vh
      let rsa[nsa] = t[i-1] + (vh - wsa[i-1])*dt/(wsa[i] - wsa[i-1])
      let nsa = nsa + 1
    end
    if wsa[i-1] >= vh & wsa[i] < vh
      let fsa[msa] = t[i-1] + (vh - wsa[i-1])*dt/(wsa[i] - wsa[i-1])
      let msa = msa + 1
    end
    if wsb[i-1] < vh & wsb[i] >= vh
      let rsb[nsb] = t[i-1] + (vh - wsb[i-1])*dt/(wsb[i] - wsb[i-1])
      let nsb = nsb + 1
    end
    if wsb[i-1] >= vh & wsb[i] < vh
      let fsb[msb] = t[i-1] + (vh - wsb[i-1])*dt/(wsb[i] - wsb[i-1])
      let msb = msb + 1
    end
    if wga[i-1] < vh & wga[i] >= vh
      let rga[nga] = t[i-1] + (vh - wga[i-1])*dt/(wga[i] - wga[i-1])
      let nga = nga + 1
    end
    if wgb[i-1] < vh & wgb[i] >= vh
      let rgb[ngb] = t[i-1] + (vh - wgb[i-1])*dt/(wgb[i] - wgb[i-1])
      let ngb = ngb + 1
    end
    if wgo[i-1] < vh & wgo[i] >= vh
      let rgo[ngo] = t[i-1] + (vh - wgo[i-1])*dt/(wgo[i] - wgo[i-1])
      let ngo = ngo + 1
    end
    if wgo[i-1] >= vh & wgo[i] < vh & ngo > 0
      let fgo[mgo] = t[i-1] + (vh - wgo[i-1])*dt/(wgo[i] - wgo[i-1])
      let mgo = mgo + 1
    end
    if wqclk[i-1] < vh & wqclk[i] >= vh
      let rq[nq] = t[i-1] + (vh - wqclk[i-1])*dt/(wqclk[i] - wqclk[i-1])
      let nq = nq + 1
    end
    if whclk[i-1] < vh & whclk[i] >= vh
      let rh[nh] = t[i-1] + (vh - whclk[i-1])*dt/(whclk[i] - whclk[i-1])
      let nh = nh + 1
    end
    if (ws0[i-1] - vh)*(ws0[i] - vh) < 0
      let rsel[nsel] = t[i]
      let nsel = nsel + 1
    end
    if (ws1[i-1] - vh)*(ws1[i] - vh) < 0
      let rsel[nsel] = t[i]
      let nsel = nsel + 1
    end
    if (ws2[i-1] - vh)*(ws2[i] - vh) < 0
      let rsel[nsel] = t[i]
      let nsel = nsel + 1
    end
    if (ws3[i-1] - vh)*(ws3[i] - vh) < 0
      let rsel[nsel] = t[i]
      let nsel = nsel + 1
    end
    if wda[i-1] < vh & wda[i] >= vh
      let xa[nxa] = t[i]
      let xai[nxa] = i
      let nxa = nxa + 1
    end
    if wdb[i-1] < vh & wdb[i] >= vh
      let xb[nxb] = t[i]
      let xbi[nxb] = i
      let nxb = nxb + 1
    end
    if wta[i-1] <> wta[i] & t[i] - lasta > 300e-12
      let cta[ncta] = t[i]
      let ctai[ncta] = i
      let ctafs[ncta] = wta[i-1]
      let ncta = ncta + 1
    end
    if wta[i-1] <> wta[i]
      let lasta = t[i]
    end
    if wtb[i-1] <> wtb[i] & t[i] - lastb > 300e-12
      let ctb[nctb] = t[i]
      let ctbi[nctb] = i
      let ctbfs[nctb] = wtb[i-1]
      let nctb = nctb + 1
    end
    if wtb[i-1] <> wtb[i]
      let lastb = t[i]
    end
    if (wva[i] - wref[i])*1e3 > above_mv
      let above_mv = (wva[i] - wref[i])*1e3
    end
    if (wvb[i] - wref[i])*1e3 > above_mv
      let above_mv = (wvb[i] - wref[i])*1e3
    end
  end
  let i = i + 1
end
let nph = vector(4)
let nph[0] = np0
let nph[1] = np1
let nph[2] = np2
let nph[3] = np3
print nph nsa nsb nga ngb ngo nq nh nsel nxa nxb ncta nctb

* a full-scale step is a change between taps 0 and 31, judged 300 ps after
* the first bit moves
let j = 0
while j < ncta
  let ii = ctai[j]
  while ii < n - 1 & t[ii] < cta[j] + 300e-12
    let ii = ii + 1
  end
  let ctafs[j] = abs(wta[ii] - ctafs[j]) eq 31
  let j = j + 1
end
let j = 0
while j < nctb
  let ii = ctbi[j]
  while ii < n - 1 & t[ii] < ctb[j] + 300e-12
    let ii = ii + 1
  end
  let ctbfs[j] = abs(wtb[ii] - ctbfs[j]) eq 31
  let j = j + 1
end

* ramps in time order, both channels
let nramp = nsa + nsb
let rs = vector(nramp)*0
let re = vector(nramp)*0
let rch = vector(nramp)*0
let ia = 0
let ib = 0
let k = 0
while k < nramp
  let ta = 1
  let tb = 1
  if ia < nsa
    let ta = rsa[ia]
  end
  if ib < nsb
    let tb = rsb[ib]
  end
  if ta < tb
    let rs[k] = ta
    let re[k] = 1
    if ia < msa
      let re[k] = fsa[ia]
    end
    let rch[k] = 0
    let ia = ia + 1
  else
    let rs[k] = tb
    let re[k] = 1
    if ib < msb
      let re[k] = fsb[ib]
    end
    let rch[k] = 1
    let ib = ib + 1
  end
  let k = k + 1
end

* phase, start delay and gated edge of each ramp
let dsum = vector(8)*0
let dsq = vector(8)*0
let dmin = vector(8)+1
let dmax = vector(8)*0
let dcnt = vector(8)*0
let pedge = vector(nramp)*0
let pph = vector(nramp)*0
let pgate = vector(nramp)*0
let clear_max_ps = 0
let k = 0
while k < nramp
  let best = 1
  let p = -1
  let ph = 0
  while ph < 4
    let j = 0
    while j < nph[ph]
      let e = rph[ph*m + j]
      if e < rs[k] & rs[k] - e < best
        let best = rs[k] - e
        let p = ph
      end
      let j = j + 1
    end
    let ph = ph + 1
  end
  let pph[k] = p
  let pedge[k] = rs[k] - best
  if p >= 0 & rs[k] < tlost0
    let g = 2*p + rch[k]
    let dsum[g] = dsum[g] + best
    let dcnt[g] = dcnt[g] + 1
    if best < dmin[g]
      let dmin[g] = best
    end
    if best > dmax[g]
      let dmax[g] = best
    end
  end
  let g = -1
  if rch[k] = 0
    let j = nga - 1
    while j >= 0
      if rga[j] > rs[k]
        let g = rga[j]
      end
      let j = j - 1
    end
  else
    let j = ngb - 1
    while j >= 0
      if rgb[j] > rs[k]
        let g = rgb[j]
      end
      let j = j - 1
    end
  end
  let pgate[k] = g
  if g > 0 & re[k] > g & (re[k] - g)*1e12 > clear_max_ps
    let clear_max_ps = (re[k] - g)*1e12
  end
  let k = k + 1
end

* starts against the commanded sequence, up to the lost edge
let k0 = 0
while pgate[k0] < 2.03e-9 & k0 < nramp - 1
  let k0 = k0 + 1
end
let bad_starts = 0
let expect = 0
let k = k0 + 1
while k < nramp
  if rs[k] < tlost0
    let jc = k - k0 - 2
    let c = 0
    if jc >= 0
      let c = codes[jc]
    end
    let target = floor(c/32 + 0.01)
    if abs(target - expect) = 2
      let expect = expect + 1
      if expect > 3
        let expect = expect - 4
      end
    else
      let expect = target
    end
    if pph[k] <> expect
      let bad_starts = bad_starts + 1
    end
    if rch[k] = rch[k-1]
      let bad_starts = bad_starts + 1
    end
    let gap = (pedge[k] - pedge[k-1])*1e12
    if gap < 700 | gap > 1300
      let bad_starts = bad_starts + 1
    end
    if pgate[k-1] < 0 | pgate[k-1] > rs[k] + 300e-12
      let bad_starts = bad_starts + 1
    end
  end
  let k = k + 1
end
let gated_before = 0
let j = 0
while j < ngo
  if rgo[j] > pgate[k0] - 1e-12 & rgo[j] < tlost0
    let gated_before = gated_before + 1
  end
  let j = j + 1
end
let ramps_before = 0
let k = k0
while k < nramp
  if rs[k] < tlost0
    let ramps_before = ramps_before + 1
  end
  let k = k + 1
end
let extra_gated = gated_before - ramps_before
let missing_or_extra = bad_starts + abs(extra_gated)
echo "starts_checked = $&ramps_before"
echo "missing_or_extra = $&missing_or_extra"

* recovery from the lost edge: every ramp after it alternates, one a cycle
let after_bad = 0
let after_ramps = 0
let k = 1
while k < nramp
  if rs[k] > tlost1 + 1e-9
    let after_ramps = after_ramps + 1
    if rch[k] = rch[k-1]
      let after_bad = after_bad + 1
    end
    let gap = (pedge[k] - pedge[k-1])*1e12
    if gap < 700 | gap > 1300
      let after_bad = after_bad + 1
    end
    if pgate[k] < 0
      let after_bad = after_bad + 1
    end
  end
  let k = k + 1
end
echo "lost_edge_ramps_after = $&after_ramps"
echo "lost_edge_bad_after = $&after_bad"

* start delay from the phase edge, each phase and channel
let groups_missing = 0
let ph = 0
while ph < 8
  if dcnt[ph] = 0
    let groups_missing = groups_missing + 1
    let dcnt[ph] = 1
  end
  let ph = ph + 1
end
let davg = dsum/dcnt*1e12
let start_a0_ps = davg[0]
let start_b0_ps = davg[1]
let start_a90_ps = davg[2]
let start_b90_ps = davg[3]
let start_a180_ps = davg[4]
let start_b180_ps = davg[5]
let start_a270_ps = davg[6]
let start_b270_ps = davg[7]
echo "start_a0_ps = $&start_a0_ps"
echo "start_b0_ps = $&start_b0_ps"
echo "start_a90_ps = $&start_a90_ps"
echo "start_b90_ps = $&start_b90_ps"
echo "start_a180_ps = $&start_a180_ps"
echo "start_b180_ps = $&start_b180_ps"
echo "start_a270_ps = $&start_a270_ps"
echo "start_b270_ps = $&start_b270_ps"
let abmax = 0
let ph = 0
while ph < 4
  if dsum[2*ph] > 0 & dsum[2*ph+1] > 0
    if abs(davg[2*ph] - davg[2*ph+1]) > abmax
      let abmax = abs(davg[2*ph] - davg[2*ph+1])
    end
  end
  let ph = ph + 1
end
let spread = (maximum(dmax) - minimum(dmin))*1e12
echo "start_ab_skew_ps = $&abmax"
echo "start_spread_ps = $&spread"
echo "start_groups_missing = $&groups_missing"

* quadrant select changes after the phase edge of their cycle
let selmin = 1
let selmax = 0
let j = 0
while j < nsel
  let d = -1
  let k = 0
  while k < nramp
    if pedge[k] < rsel[j]
      let d = rsel[j] - pedge[k]
    end
    let k = k + 1
  end
  if d > 0 & d < selmin
    let selmin = d
  end
  if d > selmax
    let selmax = d
  end
  let j = j + 1
end
let select_min_ps = selmin*1e12
let select_max_ps = selmax*1e12
echo "select_changes = $&nsel"
echo "select_min_ps = $&select_min_ps"
echo "select_max_ps = $&select_max_ps"

* H against the quadrant register: the next H clock after each sample, and
* the last H clock before it
let hold = 1
let setup = 1
let q = 0
while q < nq
  let j = 0
  while j < nh
    if rh[j] > rq[q] & rh[j] - rq[q] < hold
      let hold = rh[j] - rq[q]
    end
    if rh[j] < rq[q] & rq[q] - rh[j] < setup
      let setup = rq[q] - rh[j]
    end
    let j = j + 1
  end
  let q = q + 1
end
let h_hold_ps = hold*1e12
let h_setup_ps = setup*1e12
echo "h_hold_ps = $&h_hold_ps"
echo "h_setup_ps = $&h_setup_ps"

* gated edge to start fall, and the cmpgated pulse
echo "clear_max_ps = $&clear_max_ps"
let wmin = 1
let wmax = 0
let j = 0
while j < mgo
  let w = fgo[j] - rgo[j]
  if w < wmin
    let wmin = w
  end
  if w > wmax
    let wmax = w
  end
  let j = j + 1
end
let pulse_min_ps = wmin*1e12
let pulse_max_ps = wmax*1e12
echo "pulse_min_ps = $&pulse_min_ps"
echo "pulse_max_ps = $&pulse_max_ps"

* tap register change after its channel's gated edge
let tapmin = 1
let tapmax = 0
let j = 0
while j < ncta
  let g = -1
  let k = 0
  while k < nga
    if rga[k] < cta[j]
      let g = rga[k]
    end
    let k = k + 1
  end
  if g > 0 & cta[j] - g < 1e-9
    let tapmin = min(tapmin, cta[j] - g)
    let tapmax = max(tapmax, cta[j] - g)
  end
  let j = j + 1
end
let j = 0
while j < nctb
  let g = -1
  let k = 0
  while k < ngb
    if rgb[k] < ctb[j]
      let g = rgb[k]
    end
    let k = k + 1
  end
  if g > 0 & ctb[j] - g < 1e-9
    let tapmin = min(tapmin, ctb[j] - g)
    let tapmax = max(tapmax, ctb[j] - g)
  end
  let j = j + 1
end
let tap_min_ps = tapmin*1e12
let tap_max_ps = tapmax*1e12
echo "tap_min_ps = $&tap_min_ps"
echo "tap_max_ps = $&tap_max_ps"

* VDAC at each crossing against its ideal tap, and settling after each
* full-scale step against the level at the channel's next crossing
let err = 0
let j = 0
while j < nxa
  if xa[j] < tlost0 | xa[j] > tlost1 + 2e-9
    let ii = xai[j]
    let ea = abs(wva[ii] - wref[ii]*(152 - wta[ii])/160)*1e3
    if ea > err
      let err = ea
    end
  end
  let j = j + 1
end
let j = 0
while j < nxb
  let ib = xbi[j]
  let eb = abs(wvb[ib] - wref[ib]*(152 - wtb[ib])/160)*1e3
  if eb > err
    let err = eb
  end
  let j = j + 1
end
echo "vdac_error_mv = $&err"
let settle = 0
let margin = 1
let other = 0
let steps = 0
let j = 0
while j < ncta
  if ctafs[j] = 1
    let x = -1
    let k = nxa - 1
    while k >= 0
      if xa[k] > cta[j]
        let x = xai[k]
      end
      let k = k - 1
    end
    if x > 0
      let steps = steps + 1
      let vfin = wva[x]
      let ii = ctai[j]
      let last = ii
      while ii < x
        if abs(wva[ii] - vfin) > 0.5e-3
          let last = ii
        end
        let ii = ii + 1
      end
      let settle = max(settle, t[last] - cta[j])
      let margin = min(margin, t[x] - t[last])
      let ii = ctai[j]
      let vb0 = wvb[ii]
      let stop = ii + 1
      while stop < n & wtb[stop] = wtb[ii] & t[stop] < cta[j] + 1e-9
        let stop = stop + 1
      end
      while ii < stop
        let other = max(other, abs(wvb[ii] - vb0))
        let ii = ii + 1
      end
    end
  end
  let j = j + 1
end
let j = 0
while j < nctb
  if ctbfs[j] = 1
    let x = -1
    let k = nxb - 1
    while k >= 0
      if xb[k] > ctb[j]
        let x = xbi[k]
      end
      let k = k - 1
    end
    if x > 0
      let steps = steps + 1
      let vfin = wvb[x]
      let ii = ctbi[j]
      let last = ii
      while ii < x
        if abs(wvb[ii] - vfin) > 0.5e-3
          let last = ii
        end
        let ii = ii + 1
      end
      let settle = max(settle, t[last] - ctb[j])
      let margin = min(margin, t[x] - t[last])
      let ii = ctbi[j]
      let va0 = wva[ii]
      let stop = ii + 1
      while stop < n & wta[stop] = wta[ii] & t[stop] < ctb[j] + 1e-9
        let stop = stop + 1
      end
      while ii < stop
        let other = max(other, abs(wva[ii] - va0))
        let ii = ii + 1
      end
    end
  end
  let j = j + 1
end
let settle_ps = settle*1e12
let settle_margin_ps = margin*1e12
let other_tree_mv = other*1e3
echo "full_scale_steps = $&steps"
echo "settle_ps = $&settle_ps"
echo "settle_margin_ps = $&settle_margin_ps"
echo "other_tree_mv = $&other_tree_mv"
echo "vdac_above_vref_mv = $&above_mv"

meas tran imux avg i(Vsupmux) from=3n to=39n
let qmux_ua = imux*1e6
echo "qmux_ua = $&qmux_ua"
rusage cputime
.endc
.end
