almond-line model extraction, whole amplifier
.include @header@
.include @netlist@
.include @root@/circuit/almond_line.spice
.include @root@/benches/board.spice

* supply, controls and ports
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

.include @root@/benches/trim_search.inc

.control
* sweep S21 at the kept code
shell rm -f s21_band.txt bias_codes.txt operating_point.txt
ac dec 20 1e8 1e10
let s21 = 2*v(p2)
wrdata s21_band.txt s21
destroy all

* read the operating point at the kept code
op
let supply_current = -i(vdd)
let vgb = v(xdut.vgb)
let vcas = v(xdut.vcas)
echo "code $trim_code" >> operating_point.txt
echo "s21_2g_db $trim_s21" >> operating_point.txt
echo "supply_current $&supply_current" >> operating_point.txt
echo "vgb $&vgb" >> operating_point.txt
echo "vcas $&vcas" >> operating_point.txt
destroy all

* read VGB at every code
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
  let vgb = v(xdut.vgb)
  echo "$code $&vgb" >> bias_codes.txt
  setplot const
  destroy all
end
.endc
.end
