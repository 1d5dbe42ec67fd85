* trim search, sourced at the top of every bench's control section
* Every code is tried at 27 C and 1.62 V, the nearest to 0.80 V on vbias_test is kept,
* and the bench goes back to its own corner with that code applied. The bench must
* name its supply vsup, its trim sources vtrim0 to vtrim3 and a temper sensor temp_sense.

op
let corner_supply = v(vdd)
let corner_temp = v(temp_sense)
set corner_supply = "$&corner_supply"
set corner_temp = "$&corner_temp"
alter vsup dc = 1.62
option temp = 27

set trim_code = -1
set trim_error = 1
set trim_table = ( )
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level3 = 1.62 * floor($code / 8)
  let level2 = 1.62 * (floor($code / 4) - 2 * floor($code / 8))
  let level1 = 1.62 * (floor($code / 2) - 2 * floor($code / 4))
  let level0 = 1.62 * ($code - 2 * floor($code / 2))
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  op
  let vb_code = v(vbias_test)
  let error_code = abs(vb_code - 0.8)
  set trim_table = ( $trim_table "$&vb_code" )
  if error_code < $trim_error
    set trim_error = "$&error_code"
    set trim_code = $code
  end
end

* picked code at the trim condition
let bit3 = floor($trim_code / 8)
let bit2 = floor($trim_code / 4) - 2 * floor($trim_code / 8)
let bit1 = floor($trim_code / 2) - 2 * floor($trim_code / 4)
let bit0 = $trim_code - 2 * floor($trim_code / 2)
set trim_bits = ( "$&bit0" "$&bit1" "$&bit2" "$&bit3" )
let level3 = 1.62 * bit3
let level2 = 1.62 * bit2
let level1 = 1.62 * bit1
let level0 = 1.62 * bit0
alter vtrim3 dc = $&level3
alter vtrim2 dc = $&level2
alter vtrim1 dc = $&level1
alter vtrim0 dc = $&level0
op
let trim_vb = v(vbias_test)
let trim_iref_ua = 1e6 * @m.xdut.xopen.xref.xmn8c.msky130_fd_pr__nfet_01v8_lvt[id]
echo "trim_code = $trim_code"
print trim_vb trim_iref_ua
let trim_live = trim_vb gt 0.5 and trim_vb lt 1.1 and trim_iref_ua gt 0.5 * 0.95
set trim_live = "$&trim_live"

* back to the bench's own corner
alter vsup dc = $corner_supply
option temp = $corner_temp
let level3 = $corner_supply * $trim_bits[4]
let level2 = $corner_supply * $trim_bits[3]
let level1 = $corner_supply * $trim_bits[2]
let level0 = $corner_supply * $trim_bits[1]
alter vtrim3 dc = $&level3
alter vtrim2 dc = $&level2
alter vtrim1 dc = $&level1
alter vtrim0 dc = $&level0
op
let corner_vb = v(vbias_test)
let corner_iref_ua = 1e6 * @m.xdut.xopen.xref.xmn8c.msky130_fd_pr__nfet_01v8_lvt[id]
print corner_vb corner_iref_ua
let bias_live = $trim_live and corner_vb gt 0.5 and corner_vb lt 1.1 and corner_iref_ua gt 0.5 * 0.95
set bias_live = "$&bias_live"
if $bias_live = 0
  echo "bias is dead (vb outside 0.5 to 1.1 V or iref under half its nominal): no figure"
end
