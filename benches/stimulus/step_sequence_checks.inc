* step_sequence checks, written by python -m soard.stimulus from rtl/soard_sequence.txt; do not edit
.control
* find the read point of the first 512 with SEQ high
let read_time = 2.93e-07
let point = 0
while time[point] < read_time
  let point = point + 1
end

* check that step 15 turned on cell 7 and left cell 15 off
let new_cell_gate_v = v(xdut.sw7)[point]
let row_cell_gate_v = v(xdut.sw15)[point]
echo "new_cell_gate_v = $&new_cell_gate_v"
echo "row_cell_gate_v = $&row_cell_gate_v"
.endc
