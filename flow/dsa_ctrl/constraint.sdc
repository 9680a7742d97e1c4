# ----------------------------------------------------------------------------
# constraint.sdc  timing of the control block
# ----------------------------------------------------------------------------
current_design dsa_ctrl

set sclk_period 20.0
set le_period   40.0
set le_rise     10.0
set le_fall     20.0
set le_low      [expr {$le_period - ($le_fall - $le_rise)}]
set bits        [get_ports {B0 B1 B2 B3 B4 B5}]
set parallel    [get_ports {D0 D1 D2 D3 D4 D5}]

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
create_clock -name SCLK -period $sclk_period -waveform {0 10} [get_ports SCLK]

# LE is timed as a 10 ns pulse in every second SCLK period, rising 10 ns after
# a rising SCLK edge. SCLK is held during the pulse, but a periodic SCLK rises
# again as LE falls, so the hold of the code latch is checked with no margin
# where the datasheet gives 10 ns.
create_clock -name LE -period $le_period -waveform [list $le_rise $le_fall] [get_ports LE]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# The bits drive the RF switches directly, so the code latches may not borrow
# and the word must be settled when LE rises. The mode latch is left out
# because it is open while LE is low and PS may change until 5 ns before the
# rising edge.
set_max_time_borrow 0 [all_registers -level_sensitive -rise_clock LE -clock_pins]

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# next channel's SI
set_load 0.010 [get_ports SO]

# first stage of dsa_drv
set_load 0.020 $bits

# ----------------------------------------------------------------------------
# Serial port
# ----------------------------------------------------------------------------
set_input_delay -clock SCLK -max [expr {$sclk_period - 2.0}] [get_ports SI]
set_input_delay -clock SCLK -min 2.0 [get_ports SI]

# SO leaves on the falling edge and the next channel samples it on the rising
# edge, so the output delay is that channel's SI setup and hold.
set_output_delay -clock SCLK -max 2.0 [get_ports SO]
set_output_delay -clock SCLK -min -2.0 [get_ports SO]

# ----------------------------------------------------------------------------
# Mode select and parallel code
# ----------------------------------------------------------------------------
set_input_delay -clock LE -max [expr {$le_period - 5.0}] [get_ports PS]
set_input_delay -clock LE -min 5.0 [get_ports PS]

# D0 to D5 are set up 5 ns before the rising edge of LE, counted from the
# falling edge before it, and held 5 ns after the falling edge. A setup to the
# falling edge cannot be timed while the code latch may not borrow.
set_input_delay -clock LE -clock_fall -max [expr {$le_low - 5.0}] $parallel
set_input_delay -clock LE -clock_fall -min 5.0 $parallel

# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------
# RSTB is released 10 ns before the next rising edge of SCLK and of LE, counted
# from the falling edge before it. Recovery at the falling-edge SO register and
# at the latches is then checked against the edge that follows the release.
set_input_delay -clock SCLK -clock_fall -max 0.0 [get_ports RSTB]
set_input_delay -clock SCLK -clock_fall -min 0.0 [get_ports RSTB]
set_input_delay -clock LE -clock_fall -max [expr {$le_low - 10.0}] -add_delay [get_ports RSTB]
set_input_delay -clock LE -clock_fall -min [expr {$le_low - 10.0}] -add_delay [get_ports RSTB]

# Each release time is checked against its own clock only. The cross pairs
# would time a release made for SCLK against LE, and the reverse.
set_false_path -from [get_clocks SCLK] -through [get_ports RSTB] -to [get_clocks LE]
set_false_path -from [get_clocks LE] -through [get_ports RSTB] -to [get_clocks SCLK]

# ----------------------------------------------------------------------------
# Applied code
# ----------------------------------------------------------------------------
# The bits have no datasheet timing of their own. They are held to settle
# within the shortest LE pulse (10 ns).
set_output_delay -clock LE -max [expr {$le_period - 10.0}] $bits
set_output_delay -clock LE -min 0.0 $bits
