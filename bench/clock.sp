* Clock path, quadrant multiplexer and DAC bench
.include ../spice/cml2cmos.spice
.include ../spice/qmux.spice
.include ../spice/dac.spice

.csparam supply={vdd}
.param tcomp={vdd < 1.15 ? 313p : vdd > 1.25 ? 186p : 240p}
.param tlate=350p
.param width=150p
.param latestart=44
.csparam latestart={latestart}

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

* multiplexer and DAC
Vrst rst_n 0 pwl(0 0 2n 0 2.03n {vdd})
xmux ck0 ck90 ck180 ck270 code6 code5 code4 code3 code2 code1 code0 cmpout rst_n start_a start_b sel_a
+ dac4 dac3 dac2 dac1 dac0 cmpgated vddmux 0 qmux
xdac vref dac4 dac3 dac2 dac1 dac0 vdac vfb vdd 0 dac
Cstarta start_a 0 4f
Cstartb start_b 0 4f
Csela sel_a 0 6f
Cdivider cmpgated 0 5f
Ccomparator vdac 0 10f

* Ramp stand-ins: each capacitor falls from VREF at 0.8 mV/ps while its start
* is high and is held at VREF otherwise. The comparator compares the one
* that sel_a selects against the real VDAC and gives a pulse of up to 150 ps
* a set delay after the crossing, the late delay from the second part on.
Ca rampa 0 1p
Cb rampb 0 1p
Ba rampa 0 I = 0.5*(1+tanh((v(start_a)-vdd/2)/0.03))*0.8m*(v(rampa) > 0.1) + 0.5*(1-tanh((v(start_a)-vdd/2)/0.03))*(v(rampa)-vref)/20
Bb rampb 0 I = 0.5*(1+tanh((v(start_b)-vdd/2)/0.03))*0.8m*(v(rampb) > 0.1) + 0.5*(1-tanh((v(start_b)-vdd/2)/0.03))*(v(rampb)-vref)/20
Bcin cin 0 V = v(sel_a) > vdd/2 ? v(rampa) : v(rampb)
Bdecide decide 0 V = vdd*0.5*(1+tanh((v(vdac)-v(cin))/0.004))
Rdecide decide decideline 50
Tdecide decideline 0 decidewide 0 z0=50 td=100p
Rdecidewide decidewide 0 50
Bstretch stretch 0 V = max(v(decide), 2*v(decidewide))
Rnominal stretch nominalin 50
Tnominal nominalin 0 nominalout 0 z0=50 td={tcomp}
Rnominalend nominalout 0 50
Rnominalw stretch nominalwin 50
Tnominalw nominalwin 0 nominalwout 0 z0=50 td={tcomp+width}
Rnominalwend nominalwout 0 50
Rlate stretch latein 50
Tlate latein 0 lateout 0 z0=50 td={tlate}
Rlateend lateout 0 50
Rlatew stretch latewin 50
Tlatew latewin 0 latewout 0 z0=50 td={tlate+width}
Rlatewend latewout 0 50
Bcmpraw cmpraw 0 V = v(next) < latestart-0.5 ? vdd*(2*v(nominalout) > vdd/2)*(2*v(nominalwout) < vdd/2) : vdd*(2*v(lateout) > vdd/2)*(2*v(latewout) < vdd/2)
Rcmp cmpraw cmpout 1k
Ccmp cmpout 0 20f

* CDR stand-in: a count of gated edges, taken 200 ps after each (next), picks
* the next code from the sequence, so CODE changes once a cycle at a time safe
* against OUT whatever the phase.
Bgatedcopy gatedcopy 0 V = v(cmpgated)
Rgatedcopy gatedcopy gatedin2 50
Tgated gatedin2 0 gatedout 0 z0=50 td=200p
Rgatedend gatedout 0 50
Bnext next 0 I = -0.5*(1+tanh((2*v(gatedout)-vdd/2)/0.03))*(v(count)+1-v(next))/100*(v(rst_n) > vdd/2) + (v(next))/100*(v(rst_n) < vdd/2)
Cnext next 0 0.1p
Bcount count 0 I = -0.5*(1-tanh((2*v(gatedout)-vdd/2)/0.03))*(v(next)-v(count))/100*(v(rst_n) > vdd/2) + (v(count))/100*(v(rst_n) < vdd/2)
Ccount count 0 0.1p
Bcode code 0 V = v(next)<0.5 ? 0 : v(next)<1.5 ? 1 : v(next)<2.5 ? 2 : v(next)<3.5 ? 3 : v(next)<4.5 ? 30 : v(next)<5.5 ? 31 : v(next)<6.5 ? 32 : v(next)<7.5 ? 33 : v(next)<8.5 ? 32 : v(next)<9.5 ? 31 : v(next)<10.5 ? 30 : v(next)<11.5 ? 62 : v(next)<12.5 ? 63 : v(next)<13.5 ? 64 : v(next)<14.5 ? 65 : v(next)<15.5 ? 64 : v(next)<16.5 ? 63 : v(next)<17.5 ? 62 : v(next)<18.5 ? 94 : v(next)<19.5 ? 95 : v(next)<20.5 ? 96 : v(next)<21.5 ? 97 : v(next)<22.5 ? 96 : v(next)<23.5 ? 95 : v(next)<24.5 ? 94 : v(next)<25.5 ? 126 : v(next)<26.5 ? 127 : v(next)<27.5 ? 0 : v(next)<28.5 ? 1 : v(next)<29.5 ? 0 : v(next)<30.5 ? 127 : v(next)<31.5 ? 126 : v(next)<32.5 ? 127 : v(next)<33.5 ? 0 : v(next)<34.5 ? 32 : v(next)<35.5 ? 64 : v(next)<36.5 ? 96 : v(next)<37.5 ? 0 : v(next)<38.5 ? 64 : v(next)<39.5 ? 64 : v(next)<40.5 ? 64 : v(next)<41.5 ? 0 : v(next)<42.5 ? 0 : v(next)<43.5 ? 0 : v(next)<44.5 ? 0 : v(next)<45.5 ? 1 : v(next)<46.5 ? 0 : v(next)<47.5 ? 31 : v(next)<48.5 ? 30 : v(next)<49.5 ? 31 : v(next)<50.5 ? 32 : v(next)<51.5 ? 31 : v(next)<52.5 ? 0 : v(next)<53.5 ? 127 : v(next)<54.5 ? 126 : v(next)<55.5 ? 127 : v(next)<56.5 ? 0 : 0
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


.save v(ck0) v(ck90) v(ck180) v(ck270) v(start_a) v(start_b) v(sel_a) v(cmpgated) v(cmpout) v(decide)
.save v(xmux.qclk) v(xmux.hclk) v(xmux.sel0) v(xmux.sel1) v(xmux.sel2) v(xmux.sel3)
.save v(dac0) v(dac1) v(dac2) v(dac3) v(dac4) v(vdac) v(cin) v(next) i(Vsupmux)

.tran 2p 63n 0 5p

.control
run
let vh = supply/2
let t = time
let n = length(t)

* code sequence, the CDR stand-in's, one entry a gated edge
let codes = vector(58)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 3
let codes[4] = 30
let codes[5] = 31
let codes[6] = 32
let codes[7] = 33
let codes[8] = 32
let codes[9] = 31
let codes[10] = 30
let codes[11] = 62
let codes[12] = 63
let codes[13] = 64
let codes[14] = 65
let codes[15] = 64
let codes[16] = 63
let codes[17] = 62
let codes[18] = 94
let codes[19] = 95
let codes[20] = 96
let codes[21] = 97
let codes[22] = 96
let codes[23] = 95
let codes[24] = 94
let codes[25] = 126
let codes[26] = 127
let codes[27] = 0
let codes[28] = 1
let codes[29] = 0
let codes[30] = 127
let codes[31] = 126
let codes[32] = 127
let codes[33] = 0
let codes[34] = 32
let codes[35] = 64
let codes[36] = 96
let codes[37] = 0
let codes[38] = 64
let codes[39] = 64
let codes[40] = 64
let codes[41] = 0
let codes[42] = 0
let codes[43] = 0
let codes[44] = 0
let codes[45] = 1
let codes[46] = 0
let codes[47] = 31
let codes[48] = 30
let codes[49] = 31
let codes[50] = 32
let codes[51] = 31
let codes[52] = 0
let codes[53] = 127
let codes[54] = 126
let codes[55] = 127
let codes[56] = 0
let codes[57] = 0

* edge lists in one pass
let wck0 = v(ck0)
let wck90 = v(ck90)
let wck180 = v(ck180)
let wck270 = v(ck270)
let wsa = v(start_a)
let wsb = v(start_b)
let wgate = v(cmpgated)
let wcross = v(decide)
let wcmp = v(cmpout)
let wqclk = v(xmux.qclk)
let whclk = v(xmux.hclk)
let wsel0 = v(xmux.sel0)
let wsel1 = v(xmux.sel1)
let wsel2 = v(xmux.sel2)
let wsel3 = v(xmux.sel3)
let wdac0 = v(dac0)
let wdac1 = v(dac1)
let wdac2 = v(dac2)
let wdac3 = v(dac3)
let wdac4 = v(dac4)
let wsela = v(sel_a)
let rck0 = vector(260)*0
let nck0 = 0
let rck90 = vector(260)*0
let nck90 = 0
let rck180 = vector(260)*0
let nck180 = 0
let rck270 = vector(260)*0
let nck270 = 0
let rsa = vector(260)*0
let nsa = 0
let rsb = vector(260)*0
let nsb = 0
let rgate = vector(260)*0
let ngate = 0
let rcross = vector(260)*0
let ncross = 0
let rcmp = vector(260)*0
let ncmp = 0
let rqclk = vector(260)*0
let nqclk = 0
let rhclk = vector(260)*0
let nhclk = 0
let fsa = vector(260)*0
let msa = 0
let fsb = vector(260)*0
let msb = 0
let rsel = vector(260)*0
let nsel = 0
let rdac = vector(260)*0
let ndac = 0
let rsela = vector(260)*0
let nsela = 0
let i = 1
while i < n
  if t[i] > 2.1e-9
    let dt = t[i] - t[i-1]
    if wck0[i-1] < vh & wck0[i] >= vh
      let rck0[nck0] = t[i-1] + (vh - wck0[i-1])*dt/(wck0[i] - wck0[i-1])
      let nck0 = nck0 + 1
    end
    if wck90[i-1] < vh & wck90[i] >= vh
      let rck90[nck90] = t[i-1] + (vh - wck90[i-1])*dt/(wck90[i] - wck90[i-1])
      let nck90 = nck90 + 1
    end
    if wck180[i-1] < vh & wck180[i] >= vh
      let rck180[nck180] = t[i-1] + (vh - wck180[i-1])*dt/(wck180[i] - wck180[i-1])
      let nck180 = nck180 + 1
    end
    if wck270[i-1] < vh & wck270[i] >= vh
      let rck270[nck270] = t[i-1] + (vh - wck270[i-1])*dt/(wck270[i] - wck270[i-1])
      let nck270 = nck270 + 1
    end
    if wsa[i-1] < vh & wsa[i] >= vh
      let rsa[nsa] = t[i-1] + (vh - wsa[i-1])*dt/(wsa[i] - wsa[i-1])
      let nsa = nsa + 1
    end
    if wsb[i-1] < vh & wsb[i] >= vh
      let rsb[nsb] = t[i-1] + (vh - wsb[i-1])*dt/(wsb[i] - wsb[i-1])
      let nsb = nsb + 1
    end
    if wgate[i-1] < vh & wgate[i] >= vh
      let rgate[ngate] = t[i-1] + (vh - wgate[i-1])*dt/(wgate[i] - wgate[i-1])
      let ngate = ngate + 1
    end
    if wcross[i-1] < vh & wcross[i] >= vh
      let rcross[ncross] = t[i-1] + (vh - wcross[i-1])*dt/(wcross[i] - wcross[i-1])
      let ncross = ncross + 1
    end
    if wcmp[i-1] < vh & wcmp[i] >= vh
      let rcmp[ncmp] = t[i-1] + (vh - wcmp[i-1])*dt/(wcmp[i] - wcmp[i-1])
      let ncmp = ncmp + 1
    end
    if wqclk[i-1] < vh & wqclk[i] >= vh
      let rqclk[nqclk] = t[i-1] + (vh - wqclk[i-1])*dt/(wqclk[i] - wqclk[i-1])
      let nqclk = nqclk + 1
    end
    if whclk[i-1] < vh & whclk[i] >= vh
      let rhclk[nhclk] = t[i-1] + (vh - whclk[i-1])*dt/(whclk[i] - whclk[i-1])
      let nhclk = nhclk + 1
    end
    if wsa[i-1] >= vh & wsa[i] < vh
      let fsa[msa] = t[i-1] + (vh - wsa[i-1])*dt/(wsa[i] - wsa[i-1])
      let msa = msa + 1
    end
    if wsb[i-1] >= vh & wsb[i] < vh
      let fsb[msb] = t[i-1] + (vh - wsb[i-1])*dt/(wsb[i] - wsb[i-1])
      let msb = msb + 1
    end
    if (wsel0[i-1] - vh)*(wsel0[i] - vh) < 0
      let rsel[nsel] = t[i-1] + (vh - wsel0[i-1])*dt/(wsel0[i] - wsel0[i-1])
      let nsel = nsel + 1
    end
    if (wsel1[i-1] - vh)*(wsel1[i] - vh) < 0
      let rsel[nsel] = t[i-1] + (vh - wsel1[i-1])*dt/(wsel1[i] - wsel1[i-1])
      let nsel = nsel + 1
    end
    if (wsel2[i-1] - vh)*(wsel2[i] - vh) < 0
      let rsel[nsel] = t[i-1] + (vh - wsel2[i-1])*dt/(wsel2[i] - wsel2[i-1])
      let nsel = nsel + 1
    end
    if (wsel3[i-1] - vh)*(wsel3[i] - vh) < 0
      let rsel[nsel] = t[i-1] + (vh - wsel3[i-1])*dt/(wsel3[i] - wsel3[i-1])
      let nsel = nsel + 1
    end
    if (wdac0[i-1] - vh)*(wdac0[i] - vh) < 0
      let rdac[ndac] = t[i-1] + (vh - wdac0[i-1])*dt/(wdac0[i] - wdac0[i-1])
      let ndac = ndac + 1
    end
    if (wdac1[i-1] - vh)*(wdac1[i] - vh) < 0
      let rdac[ndac] = t[i-1] + (vh - wdac1[i-1])*dt/(wdac1[i] - wdac1[i-1])
      let ndac = ndac + 1
    end
    if (wdac2[i-1] - vh)*(wdac2[i] - vh) < 0
      let rdac[ndac] = t[i-1] + (vh - wdac2[i-1])*dt/(wdac2[i] - wdac2[i-1])
      let ndac = ndac + 1
    end
    if (wdac3[i-1] - vh)*(wdac3[i] - vh) < 0
      let rdac[ndac] = t[i-1] + (vh - wdac3[i-1])*dt/(wdac3[i] - wdac3[i-1])
      let ndac = ndac + 1
    end
    if (wdac4[i-1] - vh)*(wdac4[i] - vh) < 0
      let rdac[ndac] = t[i-1] + (vh - wdac4[i-1])*dt/(wdac4[i] - wdac4[i-1])
      let ndac = ndac + 1
    end
    if (wsela[i-1] - vh)*(wsela[i] - vh) < 0
      let rsela[nsela] = t[i-1] + (vh - wsela[i-1])*dt/(wsela[i] - wsela[i-1])
      let nsela = nsela + 1
    end
  end
  let i = i + 1
end

* ramps in time order, both capacitors
let nramp = nsa + nsb
let rs = vector(nramp)*0
let re = vector(nramp)*0
let rcap = vector(nramp)*0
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
    let rcap[k] = 0
    let ia = ia + 1
  else
    let rs[k] = tb
    let re[k] = 1
    if ib < msb
      let re[k] = fsb[ib]
    end
    let rcap[k] = 1
    let ib = ib + 1
  end
  let k = k + 1
end

* per ramp: phase, start delay, edges and the expected quadrant
let bad_starts = 0
let wrong_phase = 0
let delaysum = vector(4)*0
let delaycount = vector(4)*0
let pedge = vector(nramp)*0
let pphase = vector(nramp)*0
let pgate = vector(nramp)*0
let pcross = vector(nramp)*0
let poffset = vector(nramp)*0
let ptap = vector(nramp)*0
let pfirst = vector(nramp)*0
let expect = 0
let kill_ps = 0
let k = 0
while k < nramp
  let best = 1
  let p = -1
  let j = 0
  while j < nck0
    if rck0[j] < rs[k] & rs[k] - rck0[j] < best
      let best = rs[k] - rck0[j]
      let p = 0
    end
    let j = j + 1
  end
  let j = 0
  while j < nck90
    if rck90[j] < rs[k] & rs[k] - rck90[j] < best
      let best = rs[k] - rck90[j]
      let p = 1
    end
    let j = j + 1
  end
  let j = 0
  while j < nck180
    if rck180[j] < rs[k] & rs[k] - rck180[j] < best
      let best = rs[k] - rck180[j]
      let p = 2
    end
    let j = j + 1
  end
  let j = 0
  while j < nck270
    if rck270[j] < rs[k] & rs[k] - rck270[j] < best
      let best = rs[k] - rck270[j]
      let p = 3
    end
    let j = j + 1
  end
  let pphase[k] = p
  let pedge[k] = rs[k] - best
  if p >= 0
    let delaysum[p] = delaysum[p] + best
    let delaycount[p] = delaycount[p] + 1
  end
  if k > 0
    let gap = rs[k] - rs[k-1]
    if gap < 0.7e-9 | gap > 1.3e-9
      let bad_starts = bad_starts + 1
    end
    if rcap[k] = rcap[k-1]
      let bad_starts = bad_starts + 1
    end
    if re[k-1] > rs[k]
      let bad_starts = bad_starts + 1
    end
  end
  if k >= 2 & k - 2 < length(codes)
    let c = codes[k-2]
    let target = floor(c/32 + 0.01)
    let ptap[k] = c - 32*target
    if abs(target - expect) = 2
      let expect = expect + 1
      if expect > 3
        let expect = expect - 4
      end
    else
      let expect = target
    end
    if k >= 3
      let cp = codes[k-3]
      if floor(cp/32 + 0.01) <> target
        let pfirst[k] = 1
      end
    end
  end
  if p <> expect
    let wrong_phase = wrong_phase + 1
  end
  let g = -1
  let j = ngate - 1
  while j >= 0
    if rgate[j] > rs[k]
      let g = rgate[j]
    end
    let j = j - 1
  end
  let x = -1
  let j = ncross - 1
  while j >= 0
    if rcross[j] > rs[k]
      let x = rcross[j]
    end
    let j = j - 1
  end
  let cm = -1
  let j = ncmp - 1
  while j >= 0
    if rcmp[j] > rs[k]
      let cm = rcmp[j]
    end
    let j = j - 1
  end
  let pgate[k] = g
  let pcross[k] = x
  let poffset[k] = g - pedge[k]
  if g < 0 | x < 0 | cm < 0
    let bad_starts = bad_starts + 1
  end
  if k < nramp - 1
    if g > rs[k+1]
      let bad_starts = bad_starts + 1
    end
  end
  if cm > 0 & re[k] - cm > kill_ps*1e-12
    let kill_ps = (re[k] - cm)*1e12
  end
  let k = k + 1
end
let extra_gated = ngate - nramp
let bad_starts = bad_starts + abs(extra_gated)
let nramps = nramp
print nramps bad_starts wrong_phase extra_gated kill_ps

* start delay from each phase edge, and the skew
let phases_missing = 0
let ph = 0
while ph < 4
  if delaycount[ph] = 0
    let phases_missing = phases_missing + 1
    let delaycount[ph] = 1
    let delaysum[ph] = 1
  end
  let ph = ph + 1
end
print phases_missing
let start_delay_ps = delaysum/delaycount*1e12
let start_delay0_ps = start_delay_ps[0]
let start_delay90_ps = start_delay_ps[1]
let start_delay180_ps = start_delay_ps[2]
let start_delay270_ps = start_delay_ps[3]
let start_skew_ps = maximum(start_delay_ps) - minimum(start_delay_ps)
print start_delay0_ps start_delay90_ps start_delay180_ps start_delay270_ps start_skew_ps

* quadrant select changes after the phase edge of their cycle
let selmin = 1
let selmax = 0
let j = 0
while j < nsel
  let k = 0
  while k < nramp
    if pedge[k] < rsel[j]
      let d = rsel[j] - pedge[k]
    end
    let k = k + 1
  end
  if d < selmin
    let selmin = d
  end
  if d > selmax
    let selmax = d
  end
  let j = j + 1
end
let select_min_ps = selmin*1e12
let select_max_ps = selmax*1e12
let select_changes = nsel
print select_changes select_min_ps select_max_ps

* quadrant register sample against the next H clock
let margin = 1
let q = 0
while q < nqclk
  let h = -1
  let j = nhclk - 1
  while j >= 0
    if rhclk[j] > rqclk[q]
      let h = rhclk[j]
    end
    let j = j - 1
  end
  if h > 0 & h - rqclk[q] < margin
    let margin = h - rqclk[q]
  end
  let q = q + 1
end
let sample_margin_ps = margin*1e12
print sample_margin_ps

* tap change before the next crossing, and turn change before the next start
let tapmin = 1
let turnmin = 1
let turnlate = 0
let k = 0
while k < nramp - 1
  let td = -1
  let j = 0
  while j < ndac
    if rdac[j] > pgate[k] & rdac[j] < pcross[k+1]
      let td = rdac[j]
    end
    let j = j + 1
  end
  let ts = -1
  let j = nsela - 1
  while j >= 0
    if rsela[j] > re[k]
      let ts = rsela[j]
    end
    let j = j - 1
  end
  if td > 0 & pcross[k+1] - td < tapmin
    let tapmin = pcross[k+1] - td
  end
  if ts > 0 & rs[k+1] - ts < turnmin
    let turnmin = rs[k+1] - ts
  end
  let k = k + 1
end
let tap_margin_ps = tapmin*1e12
let turn_margin_ps = turnmin*1e12
print tap_margin_ps turn_margin_ps

* first edge after each quadrant boundary against the settled edge of the
* same tap, in the same part of the run
let boundary_error_ps = 0
let boundary_steps = 0
let k = 3
while k < nramp
  if pfirst[k] = 1 & k - 2 < length(codes)
    let kl = 0
    if k >= latestart
      let kl = 1
    end
    let sum = 0
    let cnt = 0
    let j = 3
    while j < nramp
      let jl = 0
      if j >= latestart
        let jl = 1
      end
      if pfirst[j] = 0 & ptap[j] = ptap[k] & jl = kl & j - 2 < length(codes)
        let sum = sum + poffset[j]
        let cnt = cnt + 1
      end
      let j = j + 1
    end
    if cnt > 0
      let err = (poffset[k] - sum/cnt)*1e12
      let boundary_steps = boundary_steps + 1
      if abs(err) > abs(boundary_error_ps)
        let boundary_error_ps = err
      end
    end
  end
  let k = k + 1
end
print boundary_steps boundary_error_ps

* supply current of the multiplexer
meas tran imux avg i(Vsupmux) from=3n to=40n
let qmux_ua = imux*1e6
print qmux_ua
.endc
.end
