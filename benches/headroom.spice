almond-line headroom over the codes
.include ../circuit/almond_line.spice
.include board.spice

* supply, controls and ports
VDD vdd 0 {vdd}
Vpd pd_drive 0 dc 0
Vtrim0 trim0_drive 0 dc 0
Vtrim1 trim1_drive 0 dc 0
Vtrim2 trim2_drive 0 dc 0
Vtrim3 trim3_drive 0 dc 0
Vsource source 0 dc 0
Rsource source p1 50
Rload p2 0 50

Xboard p1 p2 rf_in rf_out vdd pd_drive pd trim0_drive trim1_drive trim2_drive trim3_drive
+ trim0 trim1 trim2 trim3 board
Xdut rf_in rf_out vdd 0 pd trim0 trim1 trim2 trim3 almond_line

.control
set num_threads=1
op
let vdd_level = v(vdd)
setplot const
let vdd_level = op1.vdd_level
destroy all

* step the codes
set worst_margin = 10000
echo "code vcas_v vdd_minus_vcas_v nfet_margin_mv dac_margin_mv"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8)
  alter vtrim0 dc = bit0*vdd_level
  alter vtrim1 dc = bit1*vdd_level
  alter vtrim2 dc = bit2*vdd_level
  alter vtrim3 dc = bit3*vdd_level
  op
  let vcas = v(xdut.vcas)
  let vdd_minus_vcas = v(vdd) - v(xdut.vcas)
  let margin = 10
  let margin = min(margin, @m.xdut.xcore.xb1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xb1.msky130_fd_pr__nfet_01v8[vdsat])
  let margin = min(margin, @m.xdut.xcore.xb2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xb2.msky130_fd_pr__nfet_01v8[vdsat])
  let margin = min(margin, @m.xdut.xcore.xb3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xb3.msky130_fd_pr__nfet_01v8[vdsat])
  let margin = min(margin, @m.xdut.xcore.xb4.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xb4.msky130_fd_pr__nfet_01v8[vdsat])
  let margin = min(margin, @m.xdut.xcore.xt1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xt1.msky130_fd_pr__nfet_01v8[vdsat])
  let margin = min(margin, @m.xdut.xcore.xt2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xt2.msky130_fd_pr__nfet_01v8[vdsat])
  let margin = min(margin, @m.xdut.xcore.xt3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xt3.msky130_fd_pr__nfet_01v8[vdsat])
  let margin = min(margin, @m.xdut.xcore.xt4.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xt4.msky130_fd_pr__nfet_01v8[vdsat])
  let margin = min(margin, @m.xdut.xcore.xrb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xrb.msky130_fd_pr__nfet_01v8[vdsat])
  let margin = min(margin, @m.xdut.xcore.xrt.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xrt.msky130_fd_pr__nfet_01v8[vdsat])
  let margin = min(margin, @m.xdut.xcore.xsa.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xsa.msky130_fd_pr__nfet_01v8[vdsat])
  let dac_margin = 10
  let dac_margin = min(dac_margin, abs(@m.xdut.xdac.xugb1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdac.xugb1.msky130_fd_pr__pfet_01v8[vdsat]))
  let dac_margin = min(dac_margin, abs(@m.xdut.xdac.xucb1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdac.xucb1.msky130_fd_pr__pfet_01v8[vdsat]))
  let margin_mv = margin*1e3
  let dac_margin_mv = dac_margin*1e3
  if margin_mv < $worst_margin
    set worst_margin = "$&margin_mv"
  end
  echo "$code $&vcas $&vdd_minus_vcas $&margin_mv $&dac_margin_mv"
  setplot const
  destroy all
end
echo "nfet_margin_min_mv = $worst_margin"
.endc
.end
