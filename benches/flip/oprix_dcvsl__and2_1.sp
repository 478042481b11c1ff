* flip: oprix_dcvsl__and2_1, every output against its cross-coupled pull-up, from every held state
* written by benches/flip.py: 3 ns windows, 0.5 ns input transition, 20 fF on each rail

vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
va a 0 pwl(0.000n 0 3.200n 0 4.033n {vdd} 6.200n {vdd} 7.033n {vdd} 9.200n {vdd} 10.033n {vdd} 12.200n {vdd} 13.033n 0 15.200n 0 16.033n {vdd} 18.200n {vdd} 19.033n {vdd})
va_n a_n 0 pwl(0.000n {vdd} 3.200n {vdd} 4.033n 0 6.200n 0 7.033n 0 9.200n 0 10.033n 0 12.200n 0 13.033n {vdd} 15.200n {vdd} 16.033n 0 18.200n 0 19.033n 0)
vb b 0 pwl(0.000n {vdd} 3.200n {vdd} 4.033n {vdd} 6.200n {vdd} 7.033n 0 9.200n 0 10.033n {vdd} 12.200n {vdd} 13.033n {vdd} 15.200n {vdd} 16.033n {vdd} 18.200n {vdd} 19.033n 0)
vb_n b_n 0 pwl(0.000n 0 3.200n 0 4.033n 0 6.200n 0 7.033n {vdd} 9.200n {vdd} 10.033n 0 12.200n 0 13.033n 0 15.200n 0 16.033n 0 18.200n 0 19.033n {vdd})
cx x 0 2e-14
bx_share x_share 0 v=v(x)/v(vpwr)
cx_n x_n 0 2e-14
bx_n_share x_n_share 0 v=v(x_n)/v(vpwr)
xdut a a_n b b_n vgnd vnb vpb vpwr x x_n oprix_dcvsl__and2_1

.control
tran 1p 21n 0 20p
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
meas tran before_2 find v(x_share) at=9.2n
meas tran level_2 find v(x_share) at=11.99n
if level_2 gt 0.95 and before_2 lt 0.5
  meas tran cross_2 when v(x_share)=0.5 cross=last from=9n to=12n
  meas tran band_2 when v(x_share)=0.95 cross=last from=9n to=12n
  let delay_2 = cross_2 - 9.61667e-09
  let settle_2 = band_2 - 9.61667e-09
  if delay_2 gt delay_max
    let delay_max = delay_2
  end
  if settle_2 gt settle_max
    let settle_max = settle_2
  end
else
  let fails = fails + 1
end
meas tran before_3 find v(x_n_share) at=9.2n
meas tran level_3 find v(x_n_share) at=11.99n
if level_3 lt 0.05 and before_3 gt 0.5
  meas tran cross_3 when v(x_n_share)=0.5 cross=last from=9n to=12n
  meas tran band_3 when v(x_n_share)=0.05 cross=last from=9n to=12n
  let delay_3 = cross_3 - 9.61667e-09
  let settle_3 = band_3 - 9.61667e-09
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
if level_4 lt 0.05 and before_4 gt 0.5
  meas tran cross_4 when v(x_share)=0.5 cross=last from=12n to=15n
  meas tran band_4 when v(x_share)=0.05 cross=last from=12n to=15n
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
if level_5 gt 0.95 and before_5 lt 0.5
  meas tran cross_5 when v(x_n_share)=0.5 cross=last from=12n to=15n
  meas tran band_5 when v(x_n_share)=0.95 cross=last from=12n to=15n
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
if level_6 lt 0.05 and before_6 gt 0.5
  meas tran cross_6 when v(x_share)=0.5 cross=last from=18n to=21n
  meas tran band_6 when v(x_share)=0.05 cross=last from=18n to=21n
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
if level_7 gt 0.95 and before_7 lt 0.5
  meas tran cross_7 when v(x_n_share)=0.5 cross=last from=18n to=21n
  meas tran band_7 when v(x_n_share)=0.95 cross=last from=18n to=21n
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
let delay_max_ps = delay_max * 1e12
let settle_max_ps = settle_max * 1e12
echo "fails = $&fails"
echo "delay_max_ps = $&delay_max_ps"
echo "settle_max_ps = $&settle_max_ps"
.endc
.end
