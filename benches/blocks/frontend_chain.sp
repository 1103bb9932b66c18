frontend chain: ladder, bias, sixteen preamplifiers and fifteen interpolating pairs

* supplies and references
vsup vdd 0 {vdd}
.include ../include/enable.inc
vrefp refp_source 0 1.45
vrefn refn_source 0 0.95
rrefp refp_source refp 10
rrefn refn_source refn 10
ibias vdd ibias 20u
rbias vdd ibias 1meg

* differential input around 1.2 v
vcm cm 0 1.2
vd diff 0 dc 0 ac 1
einp inp_source cm diff 0 0.5
einn inn_source cm diff 0 -0.5
rinp inp_source inp 100
rinn inn_source inn 100

xbias ibias en vbn vdd 0 lace_bias
xladder refp refn tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 0 lace_ladder

xpre1 inp inn tap1 tap16 pre_p1 pre_n1 vbn vdd 0 lace_preamp
xpre2 inp inn tap2 tap15 pre_p2 pre_n2 vbn vdd 0 lace_preamp
xpre3 inp inn tap3 tap14 pre_p3 pre_n3 vbn vdd 0 lace_preamp
xpre4 inp inn tap4 tap13 pre_p4 pre_n4 vbn vdd 0 lace_preamp
xpre5 inp inn tap5 tap12 pre_p5 pre_n5 vbn vdd 0 lace_preamp
xpre6 inp inn tap6 tap11 pre_p6 pre_n6 vbn vdd 0 lace_preamp
xpre7 inp inn tap7 tap10 pre_p7 pre_n7 vbn vdd 0 lace_preamp
xpre8 inp inn tap8 tap9 pre_p8 pre_n8 vbn vdd 0 lace_preamp
xpre9 inp inn tap9 tap8 pre_p9 pre_n9 vbn vdd 0 lace_preamp
xpre10 inp inn tap10 tap7 pre_p10 pre_n10 vbn vdd 0 lace_preamp
xpre11 inp inn tap11 tap6 pre_p11 pre_n11 vbn vdd 0 lace_preamp
xpre12 inp inn tap12 tap5 pre_p12 pre_n12 vbn vdd 0 lace_preamp
xpre13 inp inn tap13 tap4 pre_p13 pre_n13 vbn vdd 0 lace_preamp
xpre14 inp inn tap14 tap3 pre_p14 pre_n14 vbn vdd 0 lace_preamp
xpre15 inp inn tap15 tap2 pre_p15 pre_n15 vbn vdd 0 lace_preamp
xpre16 inp inn tap16 tap1 pre_p16 pre_n16 vbn vdd 0 lace_preamp

xint1 pre_p1 pre_n2 int_p1 int_n1 vbn vdd 0 lace_interp
xint2 pre_p2 pre_n3 int_p2 int_n2 vbn vdd 0 lace_interp
xint3 pre_p3 pre_n4 int_p3 int_n3 vbn vdd 0 lace_interp
xint4 pre_p4 pre_n5 int_p4 int_n4 vbn vdd 0 lace_interp
xint5 pre_p5 pre_n6 int_p5 int_n5 vbn vdd 0 lace_interp
xint6 pre_p6 pre_n7 int_p6 int_n6 vbn vdd 0 lace_interp
xint7 pre_p7 pre_n8 int_p7 int_n7 vbn vdd 0 lace_interp
xint8 pre_p8 pre_n9 int_p8 int_n8 vbn vdd 0 lace_interp
xint9 pre_p9 pre_n10 int_p9 int_n9 vbn vdd 0 lace_interp
xint10 pre_p10 pre_n11 int_p10 int_n10 vbn vdd 0 lace_interp
xint11 pre_p11 pre_n12 int_p11 int_n11 vbn vdd 0 lace_interp
xint12 pre_p12 pre_n13 int_p12 int_n12 vbn vdd 0 lace_interp
xint13 pre_p13 pre_n14 int_p13 int_n13 vbn vdd 0 lace_interp
xint14 pre_p14 pre_n15 int_p14 int_n14 vbn vdd 0 lace_interp
xint15 pre_p15 pre_n16 int_p15 int_n15 vbn vdd 0 lace_interp

* end outputs drive dummy gates the size of an interpolating input
xdummy1 0 pre_n1 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy16 0 pre_p16 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* comparator input gates, about 20 fF with wiring
xgate_p1 0 int_p1 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n1 0 int_n1 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_p2 0 int_p2 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n2 0 int_n2 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_p3 0 int_p3 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n3 0 int_n3 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_p4 0 int_p4 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n4 0 int_n4 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_p5 0 int_p5 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n5 0 int_n5 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_p6 0 int_p6 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n6 0 int_n6 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_p7 0 int_p7 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n7 0 int_n7 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_p8 0 int_p8 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n8 0 int_n8 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_p9 0 int_p9 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n9 0 int_n9 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_p10 0 int_p10 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n10 0 int_n10 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_p11 0 int_p11 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n11 0 int_n11 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_p12 0 int_p12 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n12 0 int_n12 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_p13 0 int_p13 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n13 0 int_n13 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_p14 0 int_p14 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n14 0 int_n14 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_p15 0 int_p15 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n15 0 int_n15 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
* operating point at a zero input
op
let vbn = v(vbn)
let bias_ua = 1e6 * @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
let preamp_tail_ua = 1e6 * @m.xpre8.xm5.msky130_fd_pr__nfet_01v8[id]
let preamp_tail_ratio = @m.xpre8.xm5.msky130_fd_pr__nfet_01v8[id] / @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
let interp_tail_ua = 1e6 * @m.xint8.xm3.msky130_fd_pr__nfet_01v8[id]
let interp_tail_ratio = @m.xint8.xm3.msky130_fd_pr__nfet_01v8[id] / @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
let supply_ma = -1e3 * i(vsup)
let interp_cm = (v(int_p8) + v(int_n8)) / 2
print vbn bias_ua preamp_tail_ua preamp_tail_ratio interp_tail_ua interp_tail_ratio supply_ma interp_cm

* output common modes of all preamplifiers
let cm_low = 10
let cm_high = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let cm = (v(pre_p$k) + v(pre_n$k)) / 2
  if cm < cm_low
    let cm_low = cm
  end
  if cm > cm_high
    let cm_high = cm
  end
end
print cm_low cm_high

* preamplifier 8 and interpolating pair 8 near their crossings
dc vd -0.05 0.02 0.001
let d8 = v(pre_p8) - v(pre_n8)
let slope8 = deriv(d8)
meas dc preamp_cross when d8=0
meas dc preamp_gain find slope8 when d8=0
let cm8 = (v(pre_p8) + v(pre_n8)) / 2
meas dc preamp_cm find cm8 when d8=0
let dint = v(int_p8) - v(int_n8)
let dint_in = v(pre_p8) - v(pre_n9)
let interp_slope = deriv(dint) / deriv(dint_in)
meas dc interp_cross when dint=0
meas dc interp_gain find interp_slope when dint=0
let preamp_cross_mv = 1e3 * preamp_cross
let interp_cross_mv = 1e3 * interp_cross
print preamp_cross_mv preamp_gain preamp_cm interp_cross_mv interp_gain

* small-signal time constants at a zero input
op
ac dec 40 1meg 10g
let preamp_ac = mag(v(pre_p8) - v(pre_n8))
let interp_ac = mag(v(int_p8) - v(int_n8)) / mag(v(pre_p8) - v(pre_n9))
let preamp_edge = preamp_ac[0] / sqrt(2)
let interp_edge = interp_ac[0] / sqrt(2)
meas ac preamp_f3db when preamp_ac=preamp_edge fall=1
meas ac interp_f3db when interp_ac=interp_edge fall=1
let preamp_tau_ns = 1e9 / (2 * pi * preamp_f3db)
let interp_tau_ns = 1e9 / (2 * pi * interp_f3db)
print preamp_tau_ns interp_tau_ns

* tail headroom with one input at 0.95 v, both polarities
set tail_margin = 1000
foreach level -0.5 0.5
  alter vd dc = $level
  op
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let margin = 1e3 * (v(xpre{$k}.tail1) - @m.xpre{$k}.xm5.msky130_fd_pr__nfet_01v8[vdsat])
    if margin < $tail_margin
      set tail_margin = "$&margin"
    end
    let margin = 1e3 * (v(xpre{$k}.tail2) - @m.xpre{$k}.xm6.msky130_fd_pr__nfet_01v8[vdsat])
    if margin < $tail_margin
      set tail_margin = "$&margin"
    end
  end
end
echo "tail_margin_mv = $tail_margin"

* input drain-source voltage of the end preamplifiers at their own crossings
set input_vds = 1000
foreach k 1 16
  let start = -0.48 + 0.92 * ($k - 1) / 15
  let stop = start + 0.04
  dc vd $&start $&stop 0.001
  let dend = v(pre_p{$k}) - v(pre_n{$k})
  let vds1 = v(pre_n{$k}) - v(xpre{$k}.tail1)
  let vds2 = v(pre_p{$k}) - v(xpre{$k}.tail1)
  let vds3 = v(pre_p{$k}) - v(xpre{$k}.tail2)
  let vds4 = v(pre_n{$k}) - v(xpre{$k}.tail2)
  foreach device 1 2 3 4
    unlet vds
    meas dc vds find vds{$device} when dend=0
    if 1e3 * vds < $input_vds
      let vds_mv = 1e3 * vds
      set input_vds = "$&vds_mv"
    end
  end
end
echo "input_vds_min_mv = $input_vds"

* input devices on the high hold node at full scale, both signs
* input_sat_full_mv takes only the preamplifiers whose other side carries under 1 % of the two tails
set input_sat = 1000
set input_sat_full = 1000
foreach level -0.5 0.5
  alter vd dc = $level
  op
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    if $level > 0
      let sat = 1e3 * (v(pre_n{$k}) - v(xpre{$k}.tail1) - @m.xpre{$k}.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
      let other = @m.xpre{$k}.xm2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xpre{$k}.xm3.msky130_fd_pr__nfet_01v8_lvt[id]
    else
      let sat = 1e3 * (v(pre_p{$k}) - v(xpre{$k}.tail2) - @m.xpre{$k}.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
      let other = @m.xpre{$k}.xm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xpre{$k}.xm4.msky130_fd_pr__nfet_01v8_lvt[id]
    end
    let tails = @m.xpre{$k}.xm5.msky130_fd_pr__nfet_01v8[id] + @m.xpre{$k}.xm6.msky130_fd_pr__nfet_01v8[id]
    if sat < $input_sat
      set input_sat = "$&sat"
    end
    if other < 0.01 * tails
      if sat < $input_sat_full
        set input_sat_full = "$&sat"
      end
    end
  end
  let full_scale_mv = 1e3 * (v(pre_p8) - v(pre_n8))
  print full_scale_mv
end
echo "input_sat_min_mv = $input_sat"
echo "input_sat_full_mv = $input_sat_full"

* preamplifier 8 across two lsb either side of its crossing at -31.25 mV
* linear_mv is the nearest input from the crossing at which the slope falls to 90 % of the gain
save all @m.xpre8.xclamp_p.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpre8.xclamp_n.msky130_fd_pr__nfet_01v8_lvt[id]
dc vd -0.15625 0.09375 0.0025
let d8 = v(pre_p8) - v(pre_n8)
let slope8 = deriv(d8)
let clamp8 = abs(@m.xpre8.xclamp_p.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xpre8.xclamp_n.msky130_fd_pr__nfet_01v8_lvt[id])
meas dc wide_cross when d8=0
meas dc wide_gain find slope8 when d8=0
let knee = 0.9 * wide_gain
let above = wide_cross + 0.001
meas dc knee_up when slope8=$&knee fall=1 from=$&above
let below = wide_cross - 0.001
meas dc knee_down when slope8=$&knee rise=last to=$&below
let linear_mv = 1e3 * (knee_up - wide_cross)
if wide_cross - knee_down < knee_up - wide_cross
  let linear_mv = 1e3 * (wide_cross - knee_down)
end
foreach offset 0.03125 -0.03125 0.0625 -0.0625
  let at = wide_cross + $offset
  unlet clamp_at
  meas dc clamp_at find clamp8 at=$&at
  let clamp_na = 1e9 * clamp_at
  let offset_lsb = $offset / 0.0625
  print offset_lsb clamp_na
end
print linear_mv
.endc
.end
