current_design sar_logic

set period 62.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# sg13g2 cells, +-5 % on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The registers run on clk through an AND gate whose enable comes from a latch open
# while clk is low, so the enable moves only while the gate is closed. The timer infers
# the gating check on that AND. A generated clock on the gate output would hide that
# check, so none is created.

# strobe is strobe_enable AND NOT clk, so the analog side gets a clock and not data.
# It is timed as a clock forwarded from the falling edge of clk, and the signals that
# the comparator cycle depends on are timed against it.
create_generated_clock -name strobe -source [get_ports clk] -combinational -invert \
  [get_ports strobe]

# The timer infers no gating check on the strobe gate, so the enable is checked
# against clk at that gate by hand: settled before clk falls and held until clk has
# risen, or strobe glitches. The gate is found from the port, past the output
# buffer and any hold buffers that the flow places.
proc driver_cell {net} {
  set driver [get_pins -quiet -of_objects $net -filter "direction == output"]
  if {[llength $driver] != 1} {
    return ""
  }
  return [get_cells -of_objects $driver]
}

proc input_pins {cell} {
  return [get_pins -quiet -of_objects $cell -filter "direction == input"]
}

proc reaches_net {pin name} {
  set net [get_nets -of_objects $pin]
  while {[get_full_name $net] != $name} {
    set cell [driver_cell $net]
    if {$cell == "" || [llength [input_pins $cell]] != 1} {
      return 0
    }
    set net [get_nets -of_objects [input_pins $cell]]
  }
  return 1
}

proc strobe_gate_pins {} {
  set cell [driver_cell [get_nets strobe]]
  while {$cell != "" && [llength [input_pins $cell]] == 1} {
    set cell [driver_cell [get_nets -of_objects [input_pins $cell]]]
  }
  set inputs [expr {$cell == "" ? {} : [input_pins $cell]}]
  if {[llength $inputs] != 2} {
    error "strobe is not driven through a two-input gate"
  }
  foreach pin $inputs other [lreverse $inputs] {
    if {[reaches_net $pin strobe_enable]} {
      return [list $other $pin]
    }
  }
  error "the strobe gate has no input from strobe_enable"
}
lassign [strobe_gate_pins] strobe_clock_pin strobe_enable_pin
set_data_check -fall_from $strobe_clock_pin -to $strobe_enable_pin -setup 0.1
set_data_check -rise_from $strobe_clock_pin -to $strobe_enable_pin -hold 0.1

# The timer pairs a data check with the edges before the enable's launch. These two
# settings compare it with the rising edge that launches it and the falling edge after.
# OpenSTA warns that the pin is not a valid endpoint (STA-1551) but applies both, and
# without them the setup check misses by a half period.
set_multicycle_path -setup 1 -to $strobe_enable_pin
set_multicycle_path -hold -1 -to $strobe_enable_pin

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The comparator's SR output settles within 8 ns of the strobe (the specification's
# extracted decision limit) and passes one inverter.
set_input_delay -clock strobe -max 10 [get_ports cmp]
set_input_delay -clock strobe -min 0 [get_ports cmp]

# mode and the chip's side of data and valid run on clk
set chip_delay [expr {0.2 * $period}]
set_input_delay -clock clk -max $chip_delay [get_ports mode]
set_input_delay -clock clk -min 0 [get_ports mode]
set_output_delay -clock clk -max $chip_delay [get_ports {data[*] valid}]
set_output_delay -clock clk -min 0 [get_ports {data[*] valid}]

# rst_n and pd are asynchronous. Both clear the registers, and their release passes
# the two-stage reset synchroniser before any register leaves its reset state, so they
# keep a bound on their delay and no hold or removal check.
set_max_delay 10 -ignore_clock_latency -from [get_ports {rst_n pd}]
set_false_path -hold -from [get_ports {rst_n pd}]

# The DAC and the sampling gates need 25 ns to settle before the strobe rises.
set settle 25
set_output_delay -clock strobe -max $settle [get_ports {dp[*] dn[*] sample cmp_en}]
set_output_delay -clock strobe -min 0 [get_ports {dp[*] dn[*] sample cmp_en}]
