* flip: oprix_dcvsl__ao21_1, every output against its cross-coupled pull-up, from every held state
* written by benches/flip.py: 3 ns windows, 0.5 ns input transition, 20 fF on each rail

vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
va1 a1 0 pwl(0.000n 0 3.200n 0 4.033n 0 6.200n 0 7.033n 0 9.200n 0 10.033n 0 12.200n 0 13.033n {vdd} 15.200n {vdd} 16.033n 0 18.200n 0 19.033n 0 21.200n 0 22.033n 0 24.200n 0 25.033n {vdd} 27.200n {vdd} 28.033n {vdd} 30.200n {vdd} 31.033n {vdd} 33.200n {vdd} 34.033n {vdd} 36.200n {vdd} 37.033n {vdd} 39.200n {vdd} 40.033n {vdd} 42.200n {vdd} 43.033n 0 45.200n 0 46.033n {vdd} 48.200n {vdd} 49.033n {vdd})
va1_n a1_n 0 pwl(0.000n {vdd} 3.200n {vdd} 4.033n {vdd} 6.200n {vdd} 7.033n {vdd} 9.200n {vdd} 10.033n {vdd} 12.200n {vdd} 13.033n 0 15.200n 0 16.033n {vdd} 18.200n {vdd} 19.033n {vdd} 21.200n {vdd} 22.033n {vdd} 24.200n {vdd} 25.033n 0 27.200n 0 28.033n 0 30.200n 0 31.033n 0 33.200n 0 34.033n 0 36.200n 0 37.033n 0 39.200n 0 40.033n 0 42.200n 0 43.033n {vdd} 45.200n {vdd} 46.033n 0 48.200n 0 49.033n 0)
va2 a2 0 pwl(0.000n 0 3.200n 0 4.033n 0 6.200n 0 7.033n 0 9.200n 0 10.033n {vdd} 12.200n {vdd} 13.033n {vdd} 15.200n {vdd} 16.033n {vdd} 18.200n {vdd} 19.033n {vdd} 21.200n {vdd} 22.033n {vdd} 24.200n {vdd} 25.033n 0 27.200n 0 28.033n {vdd} 30.200n {vdd} 31.033n 0 33.200n 0 34.033n 0 36.200n 0 37.033n 0 39.200n 0 40.033n {vdd} 42.200n {vdd} 43.033n {vdd} 45.200n {vdd} 46.033n {vdd} 48.200n {vdd} 49.033n 0)
va2_n a2_n 0 pwl(0.000n {vdd} 3.200n {vdd} 4.033n {vdd} 6.200n {vdd} 7.033n {vdd} 9.200n {vdd} 10.033n 0 12.200n 0 13.033n 0 15.200n 0 16.033n 0 18.200n 0 19.033n 0 21.200n 0 22.033n 0 24.200n 0 25.033n {vdd} 27.200n {vdd} 28.033n 0 30.200n 0 31.033n {vdd} 33.200n {vdd} 34.033n {vdd} 36.200n {vdd} 37.033n {vdd} 39.200n {vdd} 40.033n 0 42.200n 0 43.033n 0 45.200n 0 46.033n 0 48.200n 0 49.033n {vdd})
vb1 b1 0 pwl(0.000n 0 3.200n 0 4.033n {vdd} 6.200n {vdd} 7.033n 0 9.200n 0 10.033n 0 12.200n 0 13.033n 0 15.200n 0 16.033n 0 18.200n 0 19.033n {vdd} 21.200n {vdd} 22.033n 0 24.200n 0 25.033n 0 27.200n 0 28.033n 0 30.200n 0 31.033n 0 33.200n 0 34.033n {vdd} 36.200n {vdd} 37.033n 0 39.200n 0 40.033n 0 42.200n 0 43.033n 0 45.200n 0 46.033n 0 48.200n 0 49.033n 0)
vb1_n b1_n 0 pwl(0.000n {vdd} 3.200n {vdd} 4.033n 0 6.200n 0 7.033n {vdd} 9.200n {vdd} 10.033n {vdd} 12.200n {vdd} 13.033n {vdd} 15.200n {vdd} 16.033n {vdd} 18.200n {vdd} 19.033n 0 21.200n 0 22.033n {vdd} 24.200n {vdd} 25.033n {vdd} 27.200n {vdd} 28.033n {vdd} 30.200n {vdd} 31.033n {vdd} 33.200n {vdd} 34.033n 0 36.200n 0 37.033n {vdd} 39.200n {vdd} 40.033n {vdd} 42.200n {vdd} 43.033n {vdd} 45.200n {vdd} 46.033n {vdd} 48.200n {vdd} 49.033n {vdd})
cx x 0 2e-14
bx_share x_share 0 v=v(x)/v(vpwr)
cx_n x_n 0 2e-14
bx_n_share x_n_share 0 v=v(x_n)/v(vpwr)
xdut a1 a1_n a2 a2_n b1 b1_n vgnd vnb vpb vpwr x x_n oprix_dcvsl__ao21_1

.control
tran 1p 51n 0 20p
let fails = 0
let delay_max = 0
let settle_max = 0
meas tran before_0 find v(x_share) at=3.2n
meas tran level_0 find v(x_share) at=5.99n
if level_0 gt 0.95 and before_0 lt 0.5
  meas tran cross_0 when v(x_share)=0.5 cross=last from=3n to=6n
  meas tran band_0 when v(x_share)=0.95 cross=last from=3n to=6n
  let delay_0 = cross_0 - 3.61667e-09
  let settle_0 = band_0 - 3.61667e-09
  if delay_0 gt delay_max
    let delay_max = delay_0
  end
  if settle_0 gt settle_max
    let settle_max = settle_0
  end
else
  let fails = fails + 1
end
meas tran before_1 find v(x_n_share) at=3.2n
meas tran level_1 find v(x_n_share) at=5.99n
if level_1 lt 0.05 and before_1 gt 0.5
  meas tran cross_1 when v(x_n_share)=0.5 cross=last from=3n to=6n
  meas tran band_1 when v(x_n_share)=0.05 cross=last from=3n to=6n
  let delay_1 = cross_1 - 3.61667e-09
  let settle_1 = band_1 - 3.61667e-09
  if delay_1 gt delay_max
    let delay_max = delay_1
  end
  if settle_1 gt settle_max
    let settle_max = settle_1
  end
else
  let fails = fails + 1
end
meas tran before_2 find v(x_share) at=6.2n
meas tran level_2 find v(x_share) at=8.99n
if level_2 lt 0.05 and before_2 gt 0.5
  meas tran cross_2 when v(x_share)=0.5 cross=last from=6n to=9n
  meas tran band_2 when v(x_share)=0.05 cross=last from=6n to=9n
  let delay_2 = cross_2 - 6.61667e-09
  let settle_2 = band_2 - 6.61667e-09
  if delay_2 gt delay_max
    let delay_max = delay_2
  end
  if settle_2 gt settle_max
    let settle_max = settle_2
  end
else
  let fails = fails + 1
end
meas tran before_3 find v(x_n_share) at=6.2n
meas tran level_3 find v(x_n_share) at=8.99n
if level_3 gt 0.95 and before_3 lt 0.5
  meas tran cross_3 when v(x_n_share)=0.5 cross=last from=6n to=9n
  meas tran band_3 when v(x_n_share)=0.95 cross=last from=6n to=9n
  let delay_3 = cross_3 - 6.61667e-09
  let settle_3 = band_3 - 6.61667e-09
  if delay_3 gt delay_max
    let delay_max = delay_3
  end
  if settle_3 gt settle_max
    let settle_max = settle_3
  end
else
  let fails = fails + 1
end
meas tran before_4 find v(x_share) at=12.2n
meas tran level_4 find v(x_share) at=14.99n
if level_4 gt 0.95 and before_4 lt 0.5
  meas tran cross_4 when v(x_share)=0.5 cross=last from=12n to=15n
  meas tran band_4 when v(x_share)=0.95 cross=last from=12n to=15n
  let delay_4 = cross_4 - 1.26167e-08
  let settle_4 = band_4 - 1.26167e-08
  if delay_4 gt delay_max
    let delay_max = delay_4
  end
  if settle_4 gt settle_max
    let settle_max = settle_4
  end
else
  let fails = fails + 1
end
meas tran before_5 find v(x_n_share) at=12.2n
meas tran level_5 find v(x_n_share) at=14.99n
if level_5 lt 0.05 and before_5 gt 0.5
  meas tran cross_5 when v(x_n_share)=0.5 cross=last from=12n to=15n
  meas tran band_5 when v(x_n_share)=0.05 cross=last from=12n to=15n
  let delay_5 = cross_5 - 1.26167e-08
  let settle_5 = band_5 - 1.26167e-08
  if delay_5 gt delay_max
    let delay_max = delay_5
  end
  if settle_5 gt settle_max
    let settle_max = settle_5
  end
else
  let fails = fails + 1
end
meas tran before_6 find v(x_share) at=18.2n
meas tran level_6 find v(x_share) at=20.99n
if level_6 gt 0.95 and before_6 lt 0.5
  meas tran cross_6 when v(x_share)=0.5 cross=last from=18n to=21n
  meas tran band_6 when v(x_share)=0.95 cross=last from=18n to=21n
  let delay_6 = cross_6 - 1.86167e-08
  let settle_6 = band_6 - 1.86167e-08
  if delay_6 gt delay_max
    let delay_max = delay_6
  end
  if settle_6 gt settle_max
    let settle_max = settle_6
  end
else
  let fails = fails + 1
end
meas tran before_7 find v(x_n_share) at=18.2n
meas tran level_7 find v(x_n_share) at=20.99n
if level_7 lt 0.05 and before_7 gt 0.5
  meas tran cross_7 when v(x_n_share)=0.5 cross=last from=18n to=21n
  meas tran band_7 when v(x_n_share)=0.05 cross=last from=18n to=21n
  let delay_7 = cross_7 - 1.86167e-08
  let settle_7 = band_7 - 1.86167e-08
  if delay_7 gt delay_max
    let delay_max = delay_7
  end
  if settle_7 gt settle_max
    let settle_max = settle_7
  end
else
  let fails = fails + 1
end
meas tran before_8 find v(x_share) at=21.2n
meas tran level_8 find v(x_share) at=23.99n
if level_8 lt 0.05 and before_8 gt 0.5
  meas tran cross_8 when v(x_share)=0.5 cross=last from=21n to=24n
  meas tran band_8 when v(x_share)=0.05 cross=last from=21n to=24n
  let delay_8 = cross_8 - 2.16167e-08
  let settle_8 = band_8 - 2.16167e-08
  if delay_8 gt delay_max
    let delay_max = delay_8
  end
  if settle_8 gt settle_max
    let settle_max = settle_8
  end
else
  let fails = fails + 1
end
meas tran before_9 find v(x_n_share) at=21.2n
meas tran level_9 find v(x_n_share) at=23.99n
if level_9 gt 0.95 and before_9 lt 0.5
  meas tran cross_9 when v(x_n_share)=0.5 cross=last from=21n to=24n
  meas tran band_9 when v(x_n_share)=0.95 cross=last from=21n to=24n
  let delay_9 = cross_9 - 2.16167e-08
  let settle_9 = band_9 - 2.16167e-08
  if delay_9 gt delay_max
    let delay_max = delay_9
  end
  if settle_9 gt settle_max
    let settle_max = settle_9
  end
else
  let fails = fails + 1
end
meas tran before_10 find v(x_share) at=27.2n
meas tran level_10 find v(x_share) at=29.99n
if level_10 gt 0.95 and before_10 lt 0.5
  meas tran cross_10 when v(x_share)=0.5 cross=last from=27n to=30n
  meas tran band_10 when v(x_share)=0.95 cross=last from=27n to=30n
  let delay_10 = cross_10 - 2.76167e-08
  let settle_10 = band_10 - 2.76167e-08
  if delay_10 gt delay_max
    let delay_max = delay_10
  end
  if settle_10 gt settle_max
    let settle_max = settle_10
  end
else
  let fails = fails + 1
end
meas tran before_11 find v(x_n_share) at=27.2n
meas tran level_11 find v(x_n_share) at=29.99n
if level_11 lt 0.05 and before_11 gt 0.5
  meas tran cross_11 when v(x_n_share)=0.5 cross=last from=27n to=30n
  meas tran band_11 when v(x_n_share)=0.05 cross=last from=27n to=30n
  let delay_11 = cross_11 - 2.76167e-08
  let settle_11 = band_11 - 2.76167e-08
  if delay_11 gt delay_max
    let delay_max = delay_11
  end
  if settle_11 gt settle_max
    let settle_max = settle_11
  end
else
  let fails = fails + 1
end
meas tran before_12 find v(x_share) at=33.2n
meas tran level_12 find v(x_share) at=35.99n
if level_12 gt 0.95 and before_12 lt 0.5
  meas tran cross_12 when v(x_share)=0.5 cross=last from=33n to=36n
  meas tran band_12 when v(x_share)=0.95 cross=last from=33n to=36n
  let delay_12 = cross_12 - 3.36167e-08
  let settle_12 = band_12 - 3.36167e-08
  if delay_12 gt delay_max
    let delay_max = delay_12
  end
  if settle_12 gt settle_max
    let settle_max = settle_12
  end
else
  let fails = fails + 1
end
meas tran before_13 find v(x_n_share) at=33.2n
meas tran level_13 find v(x_n_share) at=35.99n
if level_13 lt 0.05 and before_13 gt 0.5
  meas tran cross_13 when v(x_n_share)=0.5 cross=last from=33n to=36n
  meas tran band_13 when v(x_n_share)=0.05 cross=last from=33n to=36n
  let delay_13 = cross_13 - 3.36167e-08
  let settle_13 = band_13 - 3.36167e-08
  if delay_13 gt delay_max
    let delay_max = delay_13
  end
  if settle_13 gt settle_max
    let settle_max = settle_13
  end
else
  let fails = fails + 1
end
meas tran before_14 find v(x_share) at=36.2n
meas tran level_14 find v(x_share) at=38.99n
if level_14 lt 0.05 and before_14 gt 0.5
  meas tran cross_14 when v(x_share)=0.5 cross=last from=36n to=39n
  meas tran band_14 when v(x_share)=0.05 cross=last from=36n to=39n
  let delay_14 = cross_14 - 3.66167e-08
  let settle_14 = band_14 - 3.66167e-08
  if delay_14 gt delay_max
    let delay_max = delay_14
  end
  if settle_14 gt settle_max
    let settle_max = settle_14
  end
else
  let fails = fails + 1
end
meas tran before_15 find v(x_n_share) at=36.2n
meas tran level_15 find v(x_n_share) at=38.99n
if level_15 gt 0.95 and before_15 lt 0.5
  meas tran cross_15 when v(x_n_share)=0.5 cross=last from=36n to=39n
  meas tran band_15 when v(x_n_share)=0.95 cross=last from=36n to=39n
  let delay_15 = cross_15 - 3.66167e-08
  let settle_15 = band_15 - 3.66167e-08
  if delay_15 gt delay_max
    let delay_max = delay_15
  end
  if settle_15 gt settle_max
    let settle_max = settle_15
  end
else
  let fails = fails + 1
end
meas tran before_16 find v(x_share) at=42.2n
meas tran level_16 find v(x_share) at=44.99n
if level_16 lt 0.05 and before_16 gt 0.5
  meas tran cross_16 when v(x_share)=0.5 cross=last from=42n to=45n
  meas tran band_16 when v(x_share)=0.05 cross=last from=42n to=45n
  let delay_16 = cross_16 - 4.26167e-08
  let settle_16 = band_16 - 4.26167e-08
  if delay_16 gt delay_max
    let delay_max = delay_16
  end
  if settle_16 gt settle_max
    let settle_max = settle_16
  end
else
  let fails = fails + 1
end
meas tran before_17 find v(x_n_share) at=42.2n
meas tran level_17 find v(x_n_share) at=44.99n
if level_17 gt 0.95 and before_17 lt 0.5
  meas tran cross_17 when v(x_n_share)=0.5 cross=last from=42n to=45n
  meas tran band_17 when v(x_n_share)=0.95 cross=last from=42n to=45n
  let delay_17 = cross_17 - 4.26167e-08
  let settle_17 = band_17 - 4.26167e-08
  if delay_17 gt delay_max
    let delay_max = delay_17
  end
  if settle_17 gt settle_max
    let settle_max = settle_17
  end
else
  let fails = fails + 1
end
meas tran before_18 find v(x_share) at=48.2n
meas tran level_18 find v(x_share) at=50.99n
if level_18 lt 0.05 and before_18 gt 0.5
  meas tran cross_18 when v(x_share)=0.5 cross=last from=48n to=51n
  meas tran band_18 when v(x_share)=0.05 cross=last from=48n to=51n
  let delay_18 = cross_18 - 4.86167e-08
  let settle_18 = band_18 - 4.86167e-08
  if delay_18 gt delay_max
    let delay_max = delay_18
  end
  if settle_18 gt settle_max
    let settle_max = settle_18
  end
else
  let fails = fails + 1
end
meas tran before_19 find v(x_n_share) at=48.2n
meas tran level_19 find v(x_n_share) at=50.99n
if level_19 gt 0.95 and before_19 lt 0.5
  meas tran cross_19 when v(x_n_share)=0.5 cross=last from=48n to=51n
  meas tran band_19 when v(x_n_share)=0.95 cross=last from=48n to=51n
  let delay_19 = cross_19 - 4.86167e-08
  let settle_19 = band_19 - 4.86167e-08
  if delay_19 gt delay_max
    let delay_max = delay_19
  end
  if settle_19 gt settle_max
    let settle_max = settle_19
  end
else
  let fails = fails + 1
end
let delay_max_ps = delay_max * 1e12
let settle_max_ps = settle_max * 1e12
echo "fails = $&fails"
echo "delay_max_ps = $&delay_max_ps"
echo "settle_max_ps = $&settle_max_ps"
.endc
.end
