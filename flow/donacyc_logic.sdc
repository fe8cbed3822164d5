# Donacyc logic constraints

# 3 MHz clock
set period [expr {1000.0 / 3.0}]
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Derate cells and nets by 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs and load the outputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# SoC ports
# The SoC's registers launch and capture on the rising edge, at the mean arrival of this block's
# own tree. PD, CAL and CAL_AVG are sampled on the falling edge, so the SoC gets 100 ns of the
# half cycle for its own logic and wiring ahead of them, and 200 ns of the cycle after CODE,
# VALID, READY and CAL_ERR. A -min of 0 stands for a register right beside the pin.
source /opt/signoff/sdc.tcl
set soc [at_mean_arrival CLK]
set soc_inputs [get_ports {RESET_N PD CAL CAL_AVG[*]}]
set soc_outputs [get_ports {CODE[*] VALID READY CAL_ERR}]
set_input_delay {*}$soc -max [expr {0.3 * $period}] $soc_inputs
set_input_delay {*}$soc -min 0.0 $soc_inputs
set_output_delay {*}$soc -max [expr {0.6 * $period}] $soc_outputs
set_output_delay {*}$soc -min 0.0 $soc_outputs

# Comparator outputs
# The comparators latch a few ns after CLK falls and reset after p2 has fallen, which is more
# than 2 ns after CLK rises at the fast corner (two inverters, the p2 delay and the latch delay
# cell of the phase generator). Both count from the CLK pin, which the phase generator shares.
set comparator [get_ports {H L}]
set_input_delay -clock CLK -clock_fall -max 15.0 $comparator
set_input_delay -clock CLK -min 2.0 -add_delay $comparator

# Mode bits
# They change on the falling edge and must be in place before the next rising edge. RUN,
# SAMPLE, WARM and FORCE go to the phase generator's latches, which close about four gates after
# CLK falls, so these must not change within 1 ns of the falling edge at the pin.
set mode_bits [get_ports {RUN SAMPLE CALSEL CALNEG WARM FORCE FVAL}]
set latched [get_ports {RUN SAMPLE WARM FORCE}]
set_output_delay -clock CLK -max 1.0 $mode_bits
set_output_delay -clock CLK -clock_fall -min -1.0 -add_delay $latched
