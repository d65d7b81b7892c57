* trim search at 2 GHz
* The deck must hold the sources vtrim0 to vtrim3, the supply node vdd, an
* ac 1 source behind 50 ohm at port 1 and a 50 ohm load at port 2 (node p2),
* so that S21 is 2*v(p2). PD stays low because its source's dc value is 0.
* A deck whose port 2 returns to a node other than ground names that node in
* the variable port2_return, in a control section ahead of this file, and S21
* is then read across the port.

* offset of the applied code from the kept one
* Every signed-off bench leaves it at 0. A record sets it to measure a part one code off its
* trim, while trim_code.txt and s21_code_db still give the kept code.
.param trim_offset=0
.csparam trim_offset={trim_offset}

.control
set num_threads=1

* read the supply level
op
let vdd_level = v(vdd)
setplot const
let vdd_level = op1.vdd_level
destroy op1

* step the code
shell rm -f trim_search.txt trim_code.txt
set trim_code = 0
set trim_distance = 1e9
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8)
  alter vtrim0 dc = bit0*vdd_level
  alter vtrim1 dc = bit1*vdd_level
  alter vtrim2 dc = bit2*vdd_level
  alter vtrim3 dc = bit3*vdd_level
  ac lin 1 2e9 2e9
  if $?port2_return
    let s21_db = db(2*(v(p2) - v($port2_return)))
  else
    let s21_db = db(2*v(p2))
  end
  let distance = abs(s21_db - 7)
  echo "$code $&s21_db" >> trim_search.txt
  if distance < $trim_distance
    set trim_code = $code
    set trim_distance = "$&distance"
    set trim_s21 = "$&s21_db"
  end
  if $code = 0
    set s21_code0 = "$&s21_db"
  end
  if $code = 15
    set s21_code15 = "$&s21_db"
  end
  setplot const
  destroy all
end

* apply the kept code plus the offset
* An offset that leaves 0 to 15 applies the kept code instead, and the deck prints code = -1
* so that its reader refuses the run.
let applied_code = $trim_code + trim_offset
let printed_code = applied_code
if (applied_code < 0) | (applied_code > 15)
  let applied_code = $trim_code
  let printed_code = -1
end
let bit0 = applied_code - 2*floor(applied_code/2)
let bit1 = floor(applied_code/2) - 2*floor(applied_code/4)
let bit2 = floor(applied_code/4) - 2*floor(applied_code/8)
let bit3 = floor(applied_code/8)
alter vtrim0 dc = bit0*vdd_level
alter vtrim1 dc = bit1*vdd_level
alter vtrim2 dc = bit2*vdd_level
alter vtrim3 dc = bit3*vdd_level
echo "$trim_code" > trim_code.txt
echo "code = $&printed_code"
echo "s21_code_db = $trim_s21"
.endc
