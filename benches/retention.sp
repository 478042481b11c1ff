* retention.sp : saff_1 holds its state through a long high clock phase
*==============================================================================
* CLK rises at 1 ns and stays high for 1 us, to the end of the run. D changes 0.5 ns after the edge,
* so only the always-on device keeps a static path to the evaluated node.
* Each output counts as a fail unless it ends within 5% of its stored level.
*==============================================================================

.param tclk = 1n
.param tdat = 1.5n

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vclk  clk  0 pwl(0 0 {tclk} 0 {tclk + 50p} {vdd})
vdone d1   0 pwl(0 {vdd} {tdat} {vdd} {tdat + 50p} 0)
vdzero d0  0 pwl(0 0 {tdat} 0 {tdat + 50p} {vdd})

* stores 1, then D falls
xone  clk d1 vgnd vgnd vpwr vpwr q1 qn1 oprix_dcvsl__saff_1
* stores 0, then D rises
xzero clk d0 vgnd vgnd vpwr vpwr q0 qn0 oprix_dcvsl__saff_1

c1  q1  0 5f
cn1 qn1 0 5f
c0  q0  0 5f
cn0 qn0 0 5f

.control
set num_threads=1
tran 10p 1.001u 0 1n
meas tran supply find v(vpwr) at=1.001u
let low  = 0.05 * supply
let high = 0.95 * supply
meas tran q1_end  find v(q1)  at=1.001u
meas tran qn1_end find v(qn1) at=1.001u
meas tran q0_end  find v(q0)  at=1.001u
meas tran qn0_end find v(qn0) at=1.001u
let fails = (q1_end lt high) + (qn1_end gt low) + (q0_end gt low) + (qn0_end lt high)
let margin = min(min(q1_end - high, low - qn1_end), min(low - q0_end, qn0_end - high))
echo "fails = $&fails"
echo "margin_v = $&margin"
.endc
.end
