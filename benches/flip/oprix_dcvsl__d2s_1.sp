* flip: oprix_dcvsl__d2s_1, every output against its cross-coupled pull-up, from every held state
* written by benches/flip.py: 2.5 ns windows, 0.5 ns input transition, 20 fF on each rail

vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
va a 0 pwl(0.000n 0 2.700n 0 3.533n {vdd} 5.200n {vdd} 6.033n 0)
va_n a_n 0 pwl(0.000n {vdd} 2.700n {vdd} 3.533n 0 5.200n 0 6.033n {vdd})
cx x 0 2e-14
bx_share x_share 0 v=v(x)/v(vpwr)
xdut a a_n vgnd vnb vpb vpwr x oprix_dcvsl__d2s_1

.control
tran 1p 7.5n 0 20p
let fails = 0
let delay_max = 0
let settle_max = 0
meas tran before_0 find v(x_share) at=2.7n
meas tran level_0 find v(x_share) at=4.99n
if level_0 gt 0.95 and before_0 lt 0.5
  meas tran cross_0 when v(x_share)=0.5 cross=last from=2.5n to=5n
  meas tran band_0 when v(x_share)=0.95 cross=last from=2.5n to=5n
  let delay_0 = cross_0 - 3.11667e-09
  let settle_0 = band_0 - 3.11667e-09
  if delay_0 gt delay_max
    let delay_max = delay_0
  end
  if settle_0 gt settle_max
    let settle_max = settle_0
  end
else
  let fails = fails + 1
end
meas tran before_1 find v(x_share) at=5.2n
meas tran level_1 find v(x_share) at=7.49n
if level_1 lt 0.05 and before_1 gt 0.5
  meas tran cross_1 when v(x_share)=0.5 cross=last from=5n to=7.5n
  meas tran band_1 when v(x_share)=0.05 cross=last from=5n to=7.5n
  let delay_1 = cross_1 - 5.61667e-09
  let settle_1 = band_1 - 5.61667e-09
  if delay_1 gt delay_max
    let delay_max = delay_1
  end
  if settle_1 gt settle_max
    let settle_max = settle_1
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
