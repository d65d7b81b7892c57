almond-line channel input resistance of one bottom device at the trimmed code
.include ../circuit/almond_line.spice
.include board.spice

* supply, controls and ports of the whole amplifier
VDD vdd 0 {vdd}
Vpd pd_drive 0 dc 0
Vtrim0 trim0_drive 0 dc 0
Vtrim1 trim1_drive 0 dc 0
Vtrim2 trim2_drive 0 dc 0
Vtrim3 trim3_drive 0 dc 0
Vsource source 0 dc 0 ac 1
Rsource source p1 50
Rload p2 0 50

Xboard p1 p2 rf_in rf_out vdd pd_drive pd trim0_drive trim1_drive trim2_drive trim3_drive
+ trim0 trim1 trim2 trim3 board
Xdut rf_in rf_out vdd 0 pd trim0 trim1 trim2 trim3 almond_line

* one cell at the amplifier's bias, for its middle node
* The extracted core's middle nodes carry layout names, so a copy of cell 2's two devices,
* exactly as in da_core, sets the bottom device's drain voltage. Its sources are moved to the
* amplifier's VGB, VCAS and D2 once the trim search has kept a code.
Vcell_g cell_g 0 0.79
Vcell_cas cell_cas 0 1.10
Vcell_d cell_d 0 {vdd}
XCELLB cell_mid cell_g 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=80 ad=26.4 as=26.98 pd=186.4 ps=190.98
XCELLT cell_d cell_cas cell_mid 0 sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=80 ad=26.98 as=26.4 pd=190.98 ps=186.4

* bottom devices under test, drain AC-shorted
* XRG0 keeps the kit's card (rgatemod 0), and XRG2 gets rgatemod 2 below.
Vrg0_g rg0_g 0 dc 0.79 ac 0
Vrg0_d rg0_d 0 dc 0.3 ac 0
XRG0 rg0_d rg0_g 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=80 ad=26.4 as=26.98 pd=186.4 ps=190.98
Vrg2_g rg2_g 0 dc 0.79 ac 0
Vrg2_d rg2_d 0 dc 0.3 ac 0
XRG2 rg2_d rg2_g 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=80 ad=26.4 as=26.98 pd=186.4 ps=190.98

.control
set num_threads=1

* give XRG2 the gate resistance model
* The kit defines its bins inside the device's subcircuit, so every instance holds its own
* copy of the bin it uses, and this changes XRG2 alone. Bin 32 is the one that 2 um fingers
* at L 0.15 um select (showmod below names it). A name that no longer matches is an ngspice
* error, which voids the run.
altermod xrg2:nshort_model.32 rgatemod=2
.endc

.include trim_search.inc

.control
* read the amplifier's bias at the kept code
* A node that cannot be read leaves its value at -1, which the range check below refuses.
let vgs_v = -1
let vcas_v = -1
let vdrain_v = -1
op
let vgs_v = v(xdut.vgb)
let vcas_v = v(xdut.vcas)
let vdrain_v = v(xdut.d2)

* average the four cells' current through the choke's DC resistance
let amp_cell_ma = (v(vdd) - v(xboard.xoutput.choke))/@r.xboard.xoutput.rchoke_dc[resistance]/4*1e3
echo "vgs_v = $&vgs_v"
echo "vcas_v = $&vcas_v"
echo "vdrain_v = $&vdrain_v"
echo "amp_cell_ma = $&amp_cell_ma"

* refuse a bias that is not a working amplifier's
* The comparisons are written as gt and lt, because > and < redirect in ngspice's control
* language. An if whose vector is missing is false, so the figures sit in the true branch.
let bias_ok = (vgs_v gt 0.4) and (vgs_v lt 1.2) and (vcas_v gt vgs_v) and (vdrain_v gt vcas_v)
if bias_ok = 0
  echo "channel: error: no working bias read from xdut.vgb, xdut.vcas and xdut.d2"
end
if bias_ok = 1
  set vgs_read = "$&vgs_v"
  set vcas_read = "$&vcas_v"
  set vdrain_read = "$&vdrain_v"

  * find the middle node of the copied cell
  alter vcell_g dc = $vgs_read
  alter vcell_cas dc = $vcas_read
  alter vcell_d dc = $vdrain_read
  op
  let vds_v = v(cell_mid)
  let cell_ma = -i(vcell_d)*1e3
  set vds_read = "$&vds_v"
  echo "vds_v = $&vds_v"
  echo "cell_ma = $&cell_ma"

  * bias both devices under test there
  alter vrg0_g dc = $vgs_read
  alter vrg0_d dc = $vds_read
  alter vrg2_g dc = $vgs_read
  alter vrg2_d dc = $vds_read
  alter vsource ac = 0
  op
  let id_ma = @m.xrg0.msky130_fd_pr__nfet_01v8[id]*1e3
  let gm_ms = @m.xrg0.msky130_fd_pr__nfet_01v8[gm]*1e3
  let id2_ma = @m.xrg2.msky130_fd_pr__nfet_01v8[id]*1e3
  let r_5gm_ohm = 1e3/(5*gm_ms)

  * read the model's own intrinsic input conductance, to check the change in Re(1/Y11)
  let rii_ohm = 1/@m.xrg2.msky130_fd_pr__nfet_01v8[gcrg]
  echo "id_ma = $&id_ma"
  echo "gm_ms = $&gm_ms"
  echo "id2_ma = $&id2_ma"
  echo "r_5gm_ohm = $&r_5gm_ohm"
  echo "rii_ohm = $&rii_ohm"
  showmod m.xrg0.msky130_fd_pr__nfet_01v8 : rgatemod xrcrg1 xrcrg2 rshg ngcon
  showmod m.xrg2.msky130_fd_pr__nfet_01v8 : rgatemod xrcrg1 xrcrg2 rshg ngcon

  * drive both gates and read Re(1/Y11)
  * The two devices share no node but ground, so one run serves both.
  alter vrg0_g ac = 1
  alter vrg2_g ac = 1
  ac lin 3 1e9 3e9
  let z_rg0 = -1/i(vrg0_g)
  let z_rg2 = -1/i(vrg2_g)
  let re_rg0_1g_ohm = real(z_rg0[0])
  let re_rg0_2g_ohm = real(z_rg0[1])
  let re_rg0_3g_ohm = real(z_rg0[2])
  let re_rg2_1g_ohm = real(z_rg2[0])
  let re_rg2_2g_ohm = real(z_rg2[1])
  let re_rg2_3g_ohm = real(z_rg2[2])
  let cin_2g_ff = -1e15/(imag(z_rg0[1])*2*pi*2e9)
  echo "cin_2g_ff = $&cin_2g_ff"

  * refuse an override that moved nothing
  let r_rg2_1g_ohm = re_rg2_1g_ohm - re_rg0_1g_ohm
  let r_rg2_2g_ohm = re_rg2_2g_ohm - re_rg0_2g_ohm
  let r_rg2_3g_ohm = re_rg2_3g_ohm - re_rg0_3g_ohm
  let override_ok = (r_rg2_1g_ohm gt 0.1) and (r_rg2_2g_ohm gt 0.1) and (r_rg2_3g_ohm gt 0.1)
  if override_ok = 0
    echo "channel: error: rgatemod 2 did not change Re(1/Y11), so the override did not take"
  end
  if override_ok = 1
    echo "re_rg0_1g_ohm = $&re_rg0_1g_ohm"
    echo "re_rg0_2g_ohm = $&re_rg0_2g_ohm"
    echo "re_rg0_3g_ohm = $&re_rg0_3g_ohm"
    echo "re_rg2_1g_ohm = $&re_rg2_1g_ohm"
    echo "re_rg2_2g_ohm = $&re_rg2_2g_ohm"
    echo "re_rg2_3g_ohm = $&re_rg2_3g_ohm"
    echo "r_rg2_1g_ohm = $&r_rg2_1g_ohm"
    echo "r_rg2_2g_ohm = $&r_rg2_2g_ohm"
    echo "r_rg2_3g_ohm = $&r_rg2_3g_ohm"
  end
end
.endc
.end
