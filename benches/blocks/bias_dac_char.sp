bias_dac characterization
.include build/headers/tt.spice
.include cells/bias_dac.sp

.param kdac=22

Vvdd vdd 0 {vdd}
Vk kval 0 {kdac}

* reference current
Iref 0 iref 10u
Rref iref 0 10meg
Cref iref 0 0.1p

* code bits
Vd0 d0s 0 0
Vd1 d1s 0 0
Vd2 d2s 0 0
Vd3 d3s 0 0
Vd4 d4s 0 0
Vd5 d5s 0 0
Rd0 d0s d0 1k
Rd1 d1s d1 1k
Rd2 d2s d2 1k
Rd3 d3s d3 1k
Rd4 d4s d4 1k
Rd5 d5s d5 1k

* output pins held at fixed voltages
Vib1 ib1 0 0.6
Vib2 ib2 0 0.6
Vib3 ib3 0 0.6
Vib4 ib4 0 0.6
Vid1 id1 0 0.6
Vid2 id2 0 0.6
Vid3 id3 0 0.6
Vid4 id4 0 0.6
Vbuf ibuf 0 {vdd-0.8}

Vq qpin 0 0.6
Xdut iref d0 d1 d2 d3 d4 d5 ib1 ib2 ib3 ib4 id1 id2 id3 id4
+ qpin qpin qpin qpin qpin qpin qpin qpin ibuf vdd vdd 0 bias_dac K={kdac}

.control
set num_threads=1
op
let tmp = v(vdd)
set vddv = $&tmp
let tmp = v(kval)
set kdac = $&tmp
setplot new
set keep = $curplot

* code sweep at both pin levels
foreach vpin 0.6 1.3
  alter vib1 dc = $vpin
  alter vib2 dc = $vpin
  alter vib3 dc = $vpin
  alter vib4 dc = $vpin
  alter vid1 dc = $vpin
  alter vid2 dc = $vpin
  alter vid3 dc = $vpin
  alter vid4 dc = $vpin
  let icode = vector(64)
  let code = 0
  while code < 64
    let b0 = $vddv * (floor(code/1) - 2*floor(code/2))
    let b1 = $vddv * (floor(code/2) - 2*floor(code/4))
    let b2 = $vddv * (floor(code/4) - 2*floor(code/8))
    let b3 = $vddv * (floor(code/8) - 2*floor(code/16))
    let b4 = $vddv * (floor(code/16) - 2*floor(code/32))
    let b5 = $vddv * (floor(code/32) - 2*floor(code/64))
    alter vd0 dc = $&b0
    alter vd1 dc = $&b1
    alter vd2 dc = $&b2
    alter vd3 dc = $&b3
    alter vd4 dc = $&b4
    alter vd5 dc = $&b5
    op
    let tmp = -i(vib1)
    set sink = $&tmp
    set opname = $curplot
    setplot $keep
    destroy $opname
    let icode[code] = $sink
    let code = code + 1
  end

  * step against the ideal (K+code+1)/(K+code)
  let worst = 0
  let smallest = 1
  let code = 0
  while code < 63
    let ratio = (icode[code+1] - icode[code]) / (icode[code] / ($kdac + code))
    if abs(ratio - 1) > worst
      let worst = abs(ratio - 1)
    end
    if ratio < smallest
      let smallest = ratio
    end
    let code = code + 1
  end
  let keff = 63 * icode[0] / (icode[63] - icode[0])
  echo pin $vpin V
  let ua = icode * 1e6
  print ua[0] ua[1] ua[31] ua[32] ua[62] ua[63] worst smallest keff
end

* saturation margin at the pin limits, codes 0 and 63 (the unit margin means something at 63 only)
let tmp = $vddv - 0.3
set upper = $&tmp
foreach vpin 0.35 $upper
  foreach code 0 63
    let code = $code
    let b0 = $vddv * (floor(code/1) - 2*floor(code/2))
    let b1 = $vddv * (floor(code/2) - 2*floor(code/4))
    let b2 = $vddv * (floor(code/4) - 2*floor(code/8))
    let b3 = $vddv * (floor(code/8) - 2*floor(code/16))
    let b4 = $vddv * (floor(code/16) - 2*floor(code/32))
    let b5 = $vddv * (floor(code/32) - 2*floor(code/64))
    alter vd0 dc = $&b0
    alter vd1 dc = $&b1
    alter vd2 dc = $&b2
    alter vd3 dc = $&b3
    alter vd4 dc = $&b4
    alter vd5 dc = $&b5
    alter vib1 dc = $vpin
    op
    let casc = @m.xdut.xcib1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcib1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let bottom = @m.xdut.xbib1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xbib1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let refcasc = @m.xdut.xc0.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xc0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let refbottom = @m.xdut.xb0.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xb0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let fold = abs(@m.xdut.xp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let unit = @m.xdut.xu5_0.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xu5_0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let native = @m.xdut.xncd.msky130_fd_pr__nfet_03v3_nvt[vds] - @m.xdut.xncd.msky130_fd_pr__nfet_03v3_nvt[vdsat]
    let sink_ua = -i(vib1) * 1e6
    echo pin $vpin V code $code
    print sink_ua casc bottom refcasc refbottom fold unit native
    set opname = $curplot
    setplot $keep
    destroy $opname
  end
end
alter vib1 dc = 0.6

* output spread, IB pins at 0.6 V and ID pins at 1.3 V, code 32
alter vid1 dc = 1.3
alter vid2 dc = 1.3
alter vid3 dc = 1.3
alter vid4 dc = 1.3
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
alter vd5 dc = $vddv
op
let outs = vector(8)
let outs[0] = -i(vib1)
let outs[1] = -i(vib2)
let outs[2] = -i(vib3)
let outs[3] = -i(vib4)
let outs[4] = -i(vid1)
let outs[5] = -i(vid2)
let outs[6] = -i(vid3)
let outs[7] = -i(vid4)
let spread_pct = 100 * (vecmax(outs) - vecmin(outs)) / mean(outs)
let ibuf_ua = -i(vbuf) * 1e6
let ivdd_ua = -i(vvdd) * 1e6
let own_ua = ivdd_ua + 10
print spread_pct ibuf_ua ivdd_ua own_ua v(iref) v(xdut.sum)
.endc
.end
