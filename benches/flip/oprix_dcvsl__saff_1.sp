* flip: oprix_dcvsl__saff_1, each output against its output latch, from both held states
* written by benches/flip.py: 5 ns windows, 0.5 ns clock and data transition, 20 fF on each output

vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
vclk clk 0 pwl(0.000n 0 0.200n 0 1.033n {vdd} 3.333n {vdd} 4.167n 0 5.200n 0 6.033n {vdd} 8.333n {vdd} 9.167n 0 10.200n 0 11.033n {vdd} 13.333n {vdd} 14.167n 0)
vd d 0 pwl(0.000n 0 4.167n 0 5.000n {vdd} 9.167n {vdd} 10.000n 0)
cq q 0 2e-14
bq_share q_share 0 v=v(q)/v(vpwr)
cq_n q_n 0 2e-14
bq_n_share q_n_share 0 v=v(q_n)/v(vpwr)
xdut clk d vgnd vnb vpb vpwr q q_n oprix_dcvsl__saff_1

.control
tran 1p 15n 0 20p
let fails = 0
let delay_max = 0
let settle_max = 0
meas tran before_0 find v(q_share) at=5.2n
meas tran level_0 find v(q_share) at=9.99n
if level_0 gt 0.95 and before_0 lt 0.5
  meas tran cross_0 when v(q_share)=0.5 cross=last from=5n to=10n
  meas tran band_0 when v(q_share)=0.95 cross=last from=5n to=10n
  let delay_0 = cross_0 - 5.61667e-09
  let settle_0 = band_0 - 5.61667e-09
  if delay_0 gt delay_max
    let delay_max = delay_0
  end
  if settle_0 gt settle_max
    let settle_max = settle_0
  end
else
  let fails = fails + 1
end
meas tran before_1 find v(q_n_share) at=5.2n
meas tran level_1 find v(q_n_share) at=9.99n
if level_1 lt 0.05 and before_1 gt 0.5
  meas tran cross_1 when v(q_n_share)=0.5 cross=last from=5n to=10n
  meas tran band_1 when v(q_n_share)=0.05 cross=last from=5n to=10n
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
meas tran before_2 find v(q_share) at=10.2n
meas tran level_2 find v(q_share) at=14.99n
if level_2 lt 0.05 and before_2 gt 0.5
  meas tran cross_2 when v(q_share)=0.5 cross=last from=10n to=15n
  meas tran band_2 when v(q_share)=0.05 cross=last from=10n to=15n
  let delay_2 = cross_2 - 1.06167e-08
  let settle_2 = band_2 - 1.06167e-08
  if delay_2 gt delay_max
    let delay_max = delay_2
  end
  if settle_2 gt settle_max
    let settle_max = settle_2
  end
else
  let fails = fails + 1
end
meas tran before_3 find v(q_n_share) at=10.2n
meas tran level_3 find v(q_n_share) at=14.99n
if level_3 gt 0.95 and before_3 lt 0.5
  meas tran cross_3 when v(q_n_share)=0.5 cross=last from=10n to=15n
  meas tran band_3 when v(q_n_share)=0.95 cross=last from=10n to=15n
  let delay_3 = cross_3 - 1.06167e-08
  let settle_3 = band_3 - 1.06167e-08
  if delay_3 gt delay_max
    let delay_max = delay_3
  end
  if settle_3 gt settle_max
    let settle_max = settle_3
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
