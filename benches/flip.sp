* flip: every output changes against its cross-coupled pull-up, from every held state
* written by benches/flip.py; 0.5 ns input transition, 20 fF on each rail

vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
vc0_a c0_a 0 pwl(0.000n 0 10.200n 0 11.033n {vdd} 20.200n {vdd} 21.033n {vdd} 30.200n {vdd} 31.033n {vdd} 40.200n {vdd} 41.033n 0 50.200n 0 51.033n {vdd} 60.200n {vdd} 61.033n {vdd})
vc0_a_n c0_a_n 0 pwl(0.000n {vdd} 10.200n {vdd} 11.033n 0 20.200n 0 21.033n 0 30.200n 0 31.033n 0 40.200n 0 41.033n {vdd} 50.200n {vdd} 51.033n 0 60.200n 0 61.033n 0)
vc0_b c0_b 0 pwl(0.000n {vdd} 10.200n {vdd} 11.033n {vdd} 20.200n {vdd} 21.033n 0 30.200n 0 31.033n {vdd} 40.200n {vdd} 41.033n {vdd} 50.200n {vdd} 51.033n {vdd} 60.200n {vdd} 61.033n 0)
vc0_b_n c0_b_n 0 pwl(0.000n 0 10.200n 0 11.033n 0 20.200n 0 21.033n {vdd} 30.200n {vdd} 31.033n 0 40.200n 0 41.033n 0 50.200n 0 51.033n 0 60.200n 0 61.033n {vdd})
cc0_x c0_x 0 2e-14
bc0_x_share c0_x_share 0 v=v(c0_x)/v(vpwr)
cc0_x_n c0_x_n 0 2e-14
bc0_x_n_share c0_x_n_share 0 v=v(c0_x_n)/v(vpwr)
xc0 c0_a c0_a_n c0_b c0_b_n vgnd vnb vpb vpwr c0_x c0_x_n oprix_dcvsl__and2_1
vc1_a1 c1_a1 0 pwl(0.000n 0 10.200n 0 11.033n 0 20.200n 0 21.033n 0 30.200n 0 31.033n 0 40.200n 0 41.033n {vdd} 50.200n {vdd} 51.033n 0 60.200n 0 61.033n 0 70.200n 0 71.033n 0 80.200n 0 81.033n {vdd} 90.200n {vdd} 91.033n {vdd} 100.200n {vdd} 101.033n {vdd} 110.200n {vdd} 111.033n {vdd} 120.200n {vdd} 121.033n {vdd} 130.200n {vdd} 131.033n {vdd} 140.200n {vdd} 141.033n 0 150.200n 0 151.033n {vdd} 160.200n {vdd} 161.033n {vdd})
vc1_a1_n c1_a1_n 0 pwl(0.000n {vdd} 10.200n {vdd} 11.033n {vdd} 20.200n {vdd} 21.033n {vdd} 30.200n {vdd} 31.033n {vdd} 40.200n {vdd} 41.033n 0 50.200n 0 51.033n {vdd} 60.200n {vdd} 61.033n {vdd} 70.200n {vdd} 71.033n {vdd} 80.200n {vdd} 81.033n 0 90.200n 0 91.033n 0 100.200n 0 101.033n 0 110.200n 0 111.033n 0 120.200n 0 121.033n 0 130.200n 0 131.033n 0 140.200n 0 141.033n {vdd} 150.200n {vdd} 151.033n 0 160.200n 0 161.033n 0)
vc1_a2 c1_a2 0 pwl(0.000n 0 10.200n 0 11.033n 0 20.200n 0 21.033n 0 30.200n 0 31.033n {vdd} 40.200n {vdd} 41.033n {vdd} 50.200n {vdd} 51.033n {vdd} 60.200n {vdd} 61.033n {vdd} 70.200n {vdd} 71.033n {vdd} 80.200n {vdd} 81.033n 0 90.200n 0 91.033n {vdd} 100.200n {vdd} 101.033n 0 110.200n 0 111.033n 0 120.200n 0 121.033n 0 130.200n 0 131.033n {vdd} 140.200n {vdd} 141.033n {vdd} 150.200n {vdd} 151.033n {vdd} 160.200n {vdd} 161.033n 0)
vc1_a2_n c1_a2_n 0 pwl(0.000n {vdd} 10.200n {vdd} 11.033n {vdd} 20.200n {vdd} 21.033n {vdd} 30.200n {vdd} 31.033n 0 40.200n 0 41.033n 0 50.200n 0 51.033n 0 60.200n 0 61.033n 0 70.200n 0 71.033n 0 80.200n 0 81.033n {vdd} 90.200n {vdd} 91.033n 0 100.200n 0 101.033n {vdd} 110.200n {vdd} 111.033n {vdd} 120.200n {vdd} 121.033n {vdd} 130.200n {vdd} 131.033n 0 140.200n 0 141.033n 0 150.200n 0 151.033n 0 160.200n 0 161.033n {vdd})
vc1_b1 c1_b1 0 pwl(0.000n 0 10.200n 0 11.033n {vdd} 20.200n {vdd} 21.033n 0 30.200n 0 31.033n 0 40.200n 0 41.033n 0 50.200n 0 51.033n 0 60.200n 0 61.033n {vdd} 70.200n {vdd} 71.033n 0 80.200n 0 81.033n 0 90.200n 0 91.033n 0 100.200n 0 101.033n 0 110.200n 0 111.033n {vdd} 120.200n {vdd} 121.033n 0 130.200n 0 131.033n 0 140.200n 0 141.033n 0 150.200n 0 151.033n 0 160.200n 0 161.033n 0)
vc1_b1_n c1_b1_n 0 pwl(0.000n {vdd} 10.200n {vdd} 11.033n 0 20.200n 0 21.033n {vdd} 30.200n {vdd} 31.033n {vdd} 40.200n {vdd} 41.033n {vdd} 50.200n {vdd} 51.033n {vdd} 60.200n {vdd} 61.033n 0 70.200n 0 71.033n {vdd} 80.200n {vdd} 81.033n {vdd} 90.200n {vdd} 91.033n {vdd} 100.200n {vdd} 101.033n {vdd} 110.200n {vdd} 111.033n 0 120.200n 0 121.033n {vdd} 130.200n {vdd} 131.033n {vdd} 140.200n {vdd} 141.033n {vdd} 150.200n {vdd} 151.033n {vdd} 160.200n {vdd} 161.033n {vdd})
cc1_x c1_x 0 2e-14
bc1_x_share c1_x_share 0 v=v(c1_x)/v(vpwr)
cc1_x_n c1_x_n 0 2e-14
bc1_x_n_share c1_x_n_share 0 v=v(c1_x_n)/v(vpwr)
xc1 c1_a1 c1_a1_n c1_a2 c1_a2_n c1_b1 c1_b1_n vgnd vnb vpb vpwr c1_x c1_x_n oprix_dcvsl__ao21_1
vc2_a c2_a 0 pwl(0.000n 0 10.200n 0 11.033n {vdd} 20.200n {vdd} 21.033n 0)
vc2_a_n c2_a_n 0 pwl(0.000n {vdd} 10.200n {vdd} 11.033n 0 20.200n 0 21.033n {vdd})
cc2_x c2_x 0 2e-14
bc2_x_share c2_x_share 0 v=v(c2_x)/v(vpwr)
xc2 c2_a c2_a_n vgnd vnb vpb vpwr c2_x oprix_dcvsl__d2s_1
vc3_a c3_a 0 pwl(0.000n 0 10.200n 0 11.033n {vdd} 20.200n {vdd} 21.033n 0 30.200n 0 31.033n 0 40.200n 0 41.033n {vdd} 50.200n {vdd} 51.033n 0 60.200n 0 61.033n 0 70.200n 0 71.033n {vdd} 80.200n {vdd} 81.033n 0 90.200n 0 91.033n {vdd} 100.200n {vdd} 101.033n {vdd} 110.200n {vdd} 111.033n 0 120.200n 0 121.033n {vdd} 130.200n {vdd} 131.033n {vdd})
vc3_a_n c3_a_n 0 pwl(0.000n {vdd} 10.200n {vdd} 11.033n 0 20.200n 0 21.033n {vdd} 30.200n {vdd} 31.033n {vdd} 40.200n {vdd} 41.033n 0 50.200n 0 51.033n {vdd} 60.200n {vdd} 61.033n {vdd} 70.200n {vdd} 71.033n 0 80.200n 0 81.033n {vdd} 90.200n {vdd} 91.033n 0 100.200n 0 101.033n 0 110.200n 0 111.033n {vdd} 120.200n {vdd} 121.033n 0 130.200n 0 131.033n 0)
vc3_b c3_b 0 pwl(0.000n 0 10.200n 0 11.033n 0 20.200n 0 21.033n 0 30.200n 0 31.033n {vdd} 40.200n {vdd} 41.033n {vdd} 50.200n {vdd} 51.033n {vdd} 60.200n {vdd} 61.033n 0 70.200n 0 71.033n 0 80.200n 0 81.033n 0 90.200n 0 91.033n 0 100.200n 0 101.033n {vdd} 110.200n {vdd} 111.033n {vdd} 120.200n {vdd} 121.033n {vdd} 130.200n {vdd} 131.033n 0)
vc3_b_n c3_b_n 0 pwl(0.000n {vdd} 10.200n {vdd} 11.033n {vdd} 20.200n {vdd} 21.033n {vdd} 30.200n {vdd} 31.033n 0 40.200n 0 41.033n 0 50.200n 0 51.033n 0 60.200n 0 61.033n {vdd} 70.200n {vdd} 71.033n {vdd} 80.200n {vdd} 81.033n {vdd} 90.200n {vdd} 91.033n {vdd} 100.200n {vdd} 101.033n 0 110.200n 0 111.033n 0 120.200n 0 121.033n 0 130.200n 0 131.033n {vdd})
cc3_y c3_y 0 2e-14
bc3_y_share c3_y_share 0 v=v(c3_y)/v(vpwr)
cc3_y_n c3_y_n 0 2e-14
bc3_y_n_share c3_y_n_share 0 v=v(c3_y_n)/v(vpwr)
xc3 c3_a c3_a_n c3_b c3_b_n vgnd vnb vpb vpwr c3_y c3_y_n oprix_dcvsl__xnor2_1

.control
tran 5p 170n
let fails = 0
let delay_max = 0
meas tran before_0 find v(c0_x_share) at=10.2n
meas tran level_0 find v(c0_x_share) at=19.99n
if level_0 gt 0.95 and before_0 lt 0.5
  meas tran cross_0 when v(c0_x_share)=0.5 cross=last from=10n to=20n
  let delay_0 = cross_0 - 1.06167e-08
  if delay_0 gt delay_max
    let delay_max = delay_0
  end
else
  let fails = fails + 1
end
meas tran before_1 find v(c0_x_n_share) at=10.2n
meas tran level_1 find v(c0_x_n_share) at=19.99n
if level_1 lt 0.05 and before_1 gt 0.5
  meas tran cross_1 when v(c0_x_n_share)=0.5 cross=last from=10n to=20n
  let delay_1 = cross_1 - 1.06167e-08
  if delay_1 gt delay_max
    let delay_max = delay_1
  end
else
  let fails = fails + 1
end
meas tran before_2 find v(c0_x_share) at=30.2n
meas tran level_2 find v(c0_x_share) at=39.99n
if level_2 gt 0.95 and before_2 lt 0.5
  meas tran cross_2 when v(c0_x_share)=0.5 cross=last from=30n to=40n
  let delay_2 = cross_2 - 3.06167e-08
  if delay_2 gt delay_max
    let delay_max = delay_2
  end
else
  let fails = fails + 1
end
meas tran before_3 find v(c0_x_n_share) at=30.2n
meas tran level_3 find v(c0_x_n_share) at=39.99n
if level_3 lt 0.05 and before_3 gt 0.5
  meas tran cross_3 when v(c0_x_n_share)=0.5 cross=last from=30n to=40n
  let delay_3 = cross_3 - 3.06167e-08
  if delay_3 gt delay_max
    let delay_max = delay_3
  end
else
  let fails = fails + 1
end
meas tran before_4 find v(c0_x_share) at=40.2n
meas tran level_4 find v(c0_x_share) at=49.99n
if level_4 lt 0.05 and before_4 gt 0.5
  meas tran cross_4 when v(c0_x_share)=0.5 cross=last from=40n to=50n
  let delay_4 = cross_4 - 4.06167e-08
  if delay_4 gt delay_max
    let delay_max = delay_4
  end
else
  let fails = fails + 1
end
meas tran before_5 find v(c0_x_n_share) at=40.2n
meas tran level_5 find v(c0_x_n_share) at=49.99n
if level_5 gt 0.95 and before_5 lt 0.5
  meas tran cross_5 when v(c0_x_n_share)=0.5 cross=last from=40n to=50n
  let delay_5 = cross_5 - 4.06167e-08
  if delay_5 gt delay_max
    let delay_max = delay_5
  end
else
  let fails = fails + 1
end
meas tran before_6 find v(c0_x_share) at=60.2n
meas tran level_6 find v(c0_x_share) at=69.99n
if level_6 lt 0.05 and before_6 gt 0.5
  meas tran cross_6 when v(c0_x_share)=0.5 cross=last from=60n to=70n
  let delay_6 = cross_6 - 6.06167e-08
  if delay_6 gt delay_max
    let delay_max = delay_6
  end
else
  let fails = fails + 1
end
meas tran before_7 find v(c0_x_n_share) at=60.2n
meas tran level_7 find v(c0_x_n_share) at=69.99n
if level_7 gt 0.95 and before_7 lt 0.5
  meas tran cross_7 when v(c0_x_n_share)=0.5 cross=last from=60n to=70n
  let delay_7 = cross_7 - 6.06167e-08
  if delay_7 gt delay_max
    let delay_max = delay_7
  end
else
  let fails = fails + 1
end
meas tran before_8 find v(c1_x_share) at=10.2n
meas tran level_8 find v(c1_x_share) at=19.99n
if level_8 gt 0.95 and before_8 lt 0.5
  meas tran cross_8 when v(c1_x_share)=0.5 cross=last from=10n to=20n
  let delay_8 = cross_8 - 1.06167e-08
  if delay_8 gt delay_max
    let delay_max = delay_8
  end
else
  let fails = fails + 1
end
meas tran before_9 find v(c1_x_n_share) at=10.2n
meas tran level_9 find v(c1_x_n_share) at=19.99n
if level_9 lt 0.05 and before_9 gt 0.5
  meas tran cross_9 when v(c1_x_n_share)=0.5 cross=last from=10n to=20n
  let delay_9 = cross_9 - 1.06167e-08
  if delay_9 gt delay_max
    let delay_max = delay_9
  end
else
  let fails = fails + 1
end
meas tran before_10 find v(c1_x_share) at=20.2n
meas tran level_10 find v(c1_x_share) at=29.99n
if level_10 lt 0.05 and before_10 gt 0.5
  meas tran cross_10 when v(c1_x_share)=0.5 cross=last from=20n to=30n
  let delay_10 = cross_10 - 2.06167e-08
  if delay_10 gt delay_max
    let delay_max = delay_10
  end
else
  let fails = fails + 1
end
meas tran before_11 find v(c1_x_n_share) at=20.2n
meas tran level_11 find v(c1_x_n_share) at=29.99n
if level_11 gt 0.95 and before_11 lt 0.5
  meas tran cross_11 when v(c1_x_n_share)=0.5 cross=last from=20n to=30n
  let delay_11 = cross_11 - 2.06167e-08
  if delay_11 gt delay_max
    let delay_max = delay_11
  end
else
  let fails = fails + 1
end
meas tran before_12 find v(c1_x_share) at=40.2n
meas tran level_12 find v(c1_x_share) at=49.99n
if level_12 gt 0.95 and before_12 lt 0.5
  meas tran cross_12 when v(c1_x_share)=0.5 cross=last from=40n to=50n
  let delay_12 = cross_12 - 4.06167e-08
  if delay_12 gt delay_max
    let delay_max = delay_12
  end
else
  let fails = fails + 1
end
meas tran before_13 find v(c1_x_n_share) at=40.2n
meas tran level_13 find v(c1_x_n_share) at=49.99n
if level_13 lt 0.05 and before_13 gt 0.5
  meas tran cross_13 when v(c1_x_n_share)=0.5 cross=last from=40n to=50n
  let delay_13 = cross_13 - 4.06167e-08
  if delay_13 gt delay_max
    let delay_max = delay_13
  end
else
  let fails = fails + 1
end
meas tran before_14 find v(c1_x_share) at=60.2n
meas tran level_14 find v(c1_x_share) at=69.99n
if level_14 gt 0.95 and before_14 lt 0.5
  meas tran cross_14 when v(c1_x_share)=0.5 cross=last from=60n to=70n
  let delay_14 = cross_14 - 6.06167e-08
  if delay_14 gt delay_max
    let delay_max = delay_14
  end
else
  let fails = fails + 1
end
meas tran before_15 find v(c1_x_n_share) at=60.2n
meas tran level_15 find v(c1_x_n_share) at=69.99n
if level_15 lt 0.05 and before_15 gt 0.5
  meas tran cross_15 when v(c1_x_n_share)=0.5 cross=last from=60n to=70n
  let delay_15 = cross_15 - 6.06167e-08
  if delay_15 gt delay_max
    let delay_max = delay_15
  end
else
  let fails = fails + 1
end
meas tran before_16 find v(c1_x_share) at=70.2n
meas tran level_16 find v(c1_x_share) at=79.99n
if level_16 lt 0.05 and before_16 gt 0.5
  meas tran cross_16 when v(c1_x_share)=0.5 cross=last from=70n to=80n
  let delay_16 = cross_16 - 7.06167e-08
  if delay_16 gt delay_max
    let delay_max = delay_16
  end
else
  let fails = fails + 1
end
meas tran before_17 find v(c1_x_n_share) at=70.2n
meas tran level_17 find v(c1_x_n_share) at=79.99n
if level_17 gt 0.95 and before_17 lt 0.5
  meas tran cross_17 when v(c1_x_n_share)=0.5 cross=last from=70n to=80n
  let delay_17 = cross_17 - 7.06167e-08
  if delay_17 gt delay_max
    let delay_max = delay_17
  end
else
  let fails = fails + 1
end
meas tran before_18 find v(c1_x_share) at=90.2n
meas tran level_18 find v(c1_x_share) at=99.99n
if level_18 gt 0.95 and before_18 lt 0.5
  meas tran cross_18 when v(c1_x_share)=0.5 cross=last from=90n to=100n
  let delay_18 = cross_18 - 9.06167e-08
  if delay_18 gt delay_max
    let delay_max = delay_18
  end
else
  let fails = fails + 1
end
meas tran before_19 find v(c1_x_n_share) at=90.2n
meas tran level_19 find v(c1_x_n_share) at=99.99n
if level_19 lt 0.05 and before_19 gt 0.5
  meas tran cross_19 when v(c1_x_n_share)=0.5 cross=last from=90n to=100n
  let delay_19 = cross_19 - 9.06167e-08
  if delay_19 gt delay_max
    let delay_max = delay_19
  end
else
  let fails = fails + 1
end
meas tran before_20 find v(c1_x_share) at=110.2n
meas tran level_20 find v(c1_x_share) at=120n
if level_20 gt 0.95 and before_20 lt 0.5
  meas tran cross_20 when v(c1_x_share)=0.5 cross=last from=110n to=120n
  let delay_20 = cross_20 - 1.10617e-07
  if delay_20 gt delay_max
    let delay_max = delay_20
  end
else
  let fails = fails + 1
end
meas tran before_21 find v(c1_x_n_share) at=110.2n
meas tran level_21 find v(c1_x_n_share) at=120n
if level_21 lt 0.05 and before_21 gt 0.5
  meas tran cross_21 when v(c1_x_n_share)=0.5 cross=last from=110n to=120n
  let delay_21 = cross_21 - 1.10617e-07
  if delay_21 gt delay_max
    let delay_max = delay_21
  end
else
  let fails = fails + 1
end
meas tran before_22 find v(c1_x_share) at=120.2n
meas tran level_22 find v(c1_x_share) at=130n
if level_22 lt 0.05 and before_22 gt 0.5
  meas tran cross_22 when v(c1_x_share)=0.5 cross=last from=120n to=130n
  let delay_22 = cross_22 - 1.20617e-07
  if delay_22 gt delay_max
    let delay_max = delay_22
  end
else
  let fails = fails + 1
end
meas tran before_23 find v(c1_x_n_share) at=120.2n
meas tran level_23 find v(c1_x_n_share) at=130n
if level_23 gt 0.95 and before_23 lt 0.5
  meas tran cross_23 when v(c1_x_n_share)=0.5 cross=last from=120n to=130n
  let delay_23 = cross_23 - 1.20617e-07
  if delay_23 gt delay_max
    let delay_max = delay_23
  end
else
  let fails = fails + 1
end
meas tran before_24 find v(c1_x_share) at=140.2n
meas tran level_24 find v(c1_x_share) at=150n
if level_24 lt 0.05 and before_24 gt 0.5
  meas tran cross_24 when v(c1_x_share)=0.5 cross=last from=140n to=150n
  let delay_24 = cross_24 - 1.40617e-07
  if delay_24 gt delay_max
    let delay_max = delay_24
  end
else
  let fails = fails + 1
end
meas tran before_25 find v(c1_x_n_share) at=140.2n
meas tran level_25 find v(c1_x_n_share) at=150n
if level_25 gt 0.95 and before_25 lt 0.5
  meas tran cross_25 when v(c1_x_n_share)=0.5 cross=last from=140n to=150n
  let delay_25 = cross_25 - 1.40617e-07
  if delay_25 gt delay_max
    let delay_max = delay_25
  end
else
  let fails = fails + 1
end
meas tran before_26 find v(c1_x_share) at=160.2n
meas tran level_26 find v(c1_x_share) at=170n
if level_26 lt 0.05 and before_26 gt 0.5
  meas tran cross_26 when v(c1_x_share)=0.5 cross=last from=160n to=170n
  let delay_26 = cross_26 - 1.60617e-07
  if delay_26 gt delay_max
    let delay_max = delay_26
  end
else
  let fails = fails + 1
end
meas tran before_27 find v(c1_x_n_share) at=160.2n
meas tran level_27 find v(c1_x_n_share) at=170n
if level_27 gt 0.95 and before_27 lt 0.5
  meas tran cross_27 when v(c1_x_n_share)=0.5 cross=last from=160n to=170n
  let delay_27 = cross_27 - 1.60617e-07
  if delay_27 gt delay_max
    let delay_max = delay_27
  end
else
  let fails = fails + 1
end
meas tran before_28 find v(c2_x_share) at=10.2n
meas tran level_28 find v(c2_x_share) at=19.99n
if level_28 gt 0.95 and before_28 lt 0.5
  meas tran cross_28 when v(c2_x_share)=0.5 cross=last from=10n to=20n
  let delay_28 = cross_28 - 1.06167e-08
  if delay_28 gt delay_max
    let delay_max = delay_28
  end
else
  let fails = fails + 1
end
meas tran before_29 find v(c2_x_share) at=20.2n
meas tran level_29 find v(c2_x_share) at=29.99n
if level_29 lt 0.05 and before_29 gt 0.5
  meas tran cross_29 when v(c2_x_share)=0.5 cross=last from=20n to=30n
  let delay_29 = cross_29 - 2.06167e-08
  if delay_29 gt delay_max
    let delay_max = delay_29
  end
else
  let fails = fails + 1
end
meas tran before_30 find v(c3_y_share) at=10.2n
meas tran level_30 find v(c3_y_share) at=19.99n
if level_30 lt 0.05 and before_30 gt 0.5
  meas tran cross_30 when v(c3_y_share)=0.5 cross=last from=10n to=20n
  let delay_30 = cross_30 - 1.06167e-08
  if delay_30 gt delay_max
    let delay_max = delay_30
  end
else
  let fails = fails + 1
end
meas tran before_31 find v(c3_y_n_share) at=10.2n
meas tran level_31 find v(c3_y_n_share) at=19.99n
if level_31 gt 0.95 and before_31 lt 0.5
  meas tran cross_31 when v(c3_y_n_share)=0.5 cross=last from=10n to=20n
  let delay_31 = cross_31 - 1.06167e-08
  if delay_31 gt delay_max
    let delay_max = delay_31
  end
else
  let fails = fails + 1
end
meas tran before_32 find v(c3_y_share) at=30.2n
meas tran level_32 find v(c3_y_share) at=39.99n
if level_32 lt 0.05 and before_32 gt 0.5
  meas tran cross_32 when v(c3_y_share)=0.5 cross=last from=30n to=40n
  let delay_32 = cross_32 - 3.06167e-08
  if delay_32 gt delay_max
    let delay_max = delay_32
  end
else
  let fails = fails + 1
end
meas tran before_33 find v(c3_y_n_share) at=30.2n
meas tran level_33 find v(c3_y_n_share) at=39.99n
if level_33 gt 0.95 and before_33 lt 0.5
  meas tran cross_33 when v(c3_y_n_share)=0.5 cross=last from=30n to=40n
  let delay_33 = cross_33 - 3.06167e-08
  if delay_33 gt delay_max
    let delay_max = delay_33
  end
else
  let fails = fails + 1
end
meas tran before_34 find v(c3_y_share) at=40.2n
meas tran level_34 find v(c3_y_share) at=49.99n
if level_34 gt 0.95 and before_34 lt 0.5
  meas tran cross_34 when v(c3_y_share)=0.5 cross=last from=40n to=50n
  let delay_34 = cross_34 - 4.06167e-08
  if delay_34 gt delay_max
    let delay_max = delay_34
  end
else
  let fails = fails + 1
end
meas tran before_35 find v(c3_y_n_share) at=40.2n
meas tran level_35 find v(c3_y_n_share) at=49.99n
if level_35 lt 0.05 and before_35 gt 0.5
  meas tran cross_35 when v(c3_y_n_share)=0.5 cross=last from=40n to=50n
  let delay_35 = cross_35 - 4.06167e-08
  if delay_35 gt delay_max
    let delay_max = delay_35
  end
else
  let fails = fails + 1
end
meas tran before_36 find v(c3_y_share) at=60.2n
meas tran level_36 find v(c3_y_share) at=69.99n
if level_36 gt 0.95 and before_36 lt 0.5
  meas tran cross_36 when v(c3_y_share)=0.5 cross=last from=60n to=70n
  let delay_36 = cross_36 - 6.06167e-08
  if delay_36 gt delay_max
    let delay_max = delay_36
  end
else
  let fails = fails + 1
end
meas tran before_37 find v(c3_y_n_share) at=60.2n
meas tran level_37 find v(c3_y_n_share) at=69.99n
if level_37 lt 0.05 and before_37 gt 0.5
  meas tran cross_37 when v(c3_y_n_share)=0.5 cross=last from=60n to=70n
  let delay_37 = cross_37 - 6.06167e-08
  if delay_37 gt delay_max
    let delay_max = delay_37
  end
else
  let fails = fails + 1
end
meas tran before_38 find v(c3_y_share) at=80.2n
meas tran level_38 find v(c3_y_share) at=89.99n
if level_38 gt 0.95 and before_38 lt 0.5
  meas tran cross_38 when v(c3_y_share)=0.5 cross=last from=80n to=90n
  let delay_38 = cross_38 - 8.06167e-08
  if delay_38 gt delay_max
    let delay_max = delay_38
  end
else
  let fails = fails + 1
end
meas tran before_39 find v(c3_y_n_share) at=80.2n
meas tran level_39 find v(c3_y_n_share) at=89.99n
if level_39 lt 0.05 and before_39 gt 0.5
  meas tran cross_39 when v(c3_y_n_share)=0.5 cross=last from=80n to=90n
  let delay_39 = cross_39 - 8.06167e-08
  if delay_39 gt delay_max
    let delay_max = delay_39
  end
else
  let fails = fails + 1
end
meas tran before_40 find v(c3_y_share) at=100.2n
meas tran level_40 find v(c3_y_share) at=110n
if level_40 gt 0.95 and before_40 lt 0.5
  meas tran cross_40 when v(c3_y_share)=0.5 cross=last from=100n to=110n
  let delay_40 = cross_40 - 1.00617e-07
  if delay_40 gt delay_max
    let delay_max = delay_40
  end
else
  let fails = fails + 1
end
meas tran before_41 find v(c3_y_n_share) at=100.2n
meas tran level_41 find v(c3_y_n_share) at=110n
if level_41 lt 0.05 and before_41 gt 0.5
  meas tran cross_41 when v(c3_y_n_share)=0.5 cross=last from=100n to=110n
  let delay_41 = cross_41 - 1.00617e-07
  if delay_41 gt delay_max
    let delay_max = delay_41
  end
else
  let fails = fails + 1
end
meas tran before_42 find v(c3_y_share) at=110.2n
meas tran level_42 find v(c3_y_share) at=120n
if level_42 lt 0.05 and before_42 gt 0.5
  meas tran cross_42 when v(c3_y_share)=0.5 cross=last from=110n to=120n
  let delay_42 = cross_42 - 1.10617e-07
  if delay_42 gt delay_max
    let delay_max = delay_42
  end
else
  let fails = fails + 1
end
meas tran before_43 find v(c3_y_n_share) at=110.2n
meas tran level_43 find v(c3_y_n_share) at=120n
if level_43 gt 0.95 and before_43 lt 0.5
  meas tran cross_43 when v(c3_y_n_share)=0.5 cross=last from=110n to=120n
  let delay_43 = cross_43 - 1.10617e-07
  if delay_43 gt delay_max
    let delay_max = delay_43
  end
else
  let fails = fails + 1
end
meas tran before_44 find v(c3_y_share) at=130.2n
meas tran level_44 find v(c3_y_share) at=140n
if level_44 lt 0.05 and before_44 gt 0.5
  meas tran cross_44 when v(c3_y_share)=0.5 cross=last from=130n to=140n
  let delay_44 = cross_44 - 1.30617e-07
  if delay_44 gt delay_max
    let delay_max = delay_44
  end
else
  let fails = fails + 1
end
meas tran before_45 find v(c3_y_n_share) at=130.2n
meas tran level_45 find v(c3_y_n_share) at=140n
if level_45 gt 0.95 and before_45 lt 0.5
  meas tran cross_45 when v(c3_y_n_share)=0.5 cross=last from=130n to=140n
  let delay_45 = cross_45 - 1.30617e-07
  if delay_45 gt delay_max
    let delay_max = delay_45
  end
else
  let fails = fails + 1
end
let delay_max_ps = delay_max * 1e12
echo "fails = $&fails"
echo "delay_max_ps = $&delay_max_ps"
.endc
.end
