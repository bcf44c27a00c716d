# SILTRIMSAR logic constraints

# Time everything 7% under the ring's fastest period, 19.42 ns at fast_cold,
# trim code 31, on the extracted core, to cover its mismatch (1.64% sigma in
# ten samples at typ). The ring has seven stages, so a stage delay is a
# fourteenth of the period.
set period 18.0
set stage [expr {$period / 14.0}]

# Least time from a time comparator output reaching its rail to the rise of
# ck_int, over the reads of the time comparator bench (extracted core, five
# corners, codes 16 and 31, decisions from 0.6 ns before to 0.6 ns after each
# strobe, 15 ps apart near it): 1.80 ns at slow_hot, code 16, G3. The
# constraint takes 1.50 ns, 0.3 ns under it. A read closer still to the
# aperture resolves later; the digit register then takes 00 or the digit,
# and has the pulse's two stage delays to settle before any other flop
# reads it.
set settled 1.50

# sg13g2_buf_1 between the logic and an analog block, slow corner
set buffer 0.2

# clocks
# ck_int is a pulse from two stage delays after tap3 (six after the rise of
# ckc) to eight, one past the fall of ckc, two stage delays wide. Its rise
# captures the digit and its fall moves the state.
create_clock -name ck_int -period $period -waveform [list 0 [expr {2 * $stage}]] [get_ports ck_int]

# CLK is the 1 MHz master clock, high for the 250 ns of acquisition. It clocks
# no register here, but it clears the conversion state, gates the output
# register and passes to smp, en and drdy, so its paths are bounded below.
create_clock -name clk -period 1000 -waveform {0 250} [get_ports clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {ck_int tcp tcn}]
set_load 0.007 [get_ports {smp en sel[*] dacp[*] dacn[*]}]
set_load 0.020 [get_ports {dout[*] drdy tflag}]

# time comparator outputs
# They settle at least that long before the rise of ck_int, and return to 0
# when the strobe falls, four stage delays after the rise at the earliest (G1).
set_input_delay -clock ck_int -max [expr {$period - $settled}] [get_ports {tcp tcn}]
set_input_delay -clock ck_int -min [expr {4 * $stage}] [get_ports {tcp tcn}]

# DAC groups and strobe select
# Every state output is launched by the fall of ck_int. A DAC group must be
# settled by the next ckc, six stage delays after the fall, so each bit
# reaches its driver within two stage delays. sel keeps the same budget, by
# the fall of tap1 two stage delays after the fall of ck_int; a strobe edge
# that its switch makes later finds the comparator in reset and reads 00, and
# the strobe is low again, clearing the time comparators, before its next rise.
set_output_delay -clock ck_int -clock_fall -max [expr {$period - 2 * $stage + $buffer}] \
    [get_ports {sel[*] dacp[*] dacn[*]}]
set_output_delay -clock ck_int -clock_fall -min 0 [get_ports {sel[*] dacp[*] dacn[*]}]

# ring enable
# en falls after the last decision and must stop the ring before its next ckc,
# six stage delays after the fall of ck_int.
set_output_delay -clock ck_int -clock_fall -max [expr {$period - 6 * $stage + $buffer}] [get_ports en]
set_output_delay -clock ck_int -clock_fall -min 0 [get_ports en]

# result pins
# DOUT, TFLAG and DRDY leave the macro and are read on CLK, hundreds of
# nanoseconds later, so they only have to settle within the ck_int period.
set_output_delay -clock ck_int -clock_fall -max 0 [get_ports {dout[*] drdy tflag}]
set_output_delay -clock ck_int -clock_fall -min 0 [get_ports {dout[*] drdy tflag}]

# CLK and RST_N
# Everything that they reach settles within five stage delays, one less than
# the time from en rising to the ring's first ck_int edge, so the ring never
# clocks a register that is still clearing. CLK and the ring share no edges, so the
# bound is a plain delay with no hold check across.
set_input_delay -clock clk 0 [get_ports rst_n]
set_output_delay -clock clk 0 [get_ports smp]
set_output_delay -clock clk 0 -add_delay [get_ports {en drdy}]
set_max_delay [expr {5 * $stage}] -ignore_clock_latency -from [get_clocks clk] -to [all_registers]
set_max_delay [expr {5 * $stage}] -from [get_clocks clk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks ck_int]

# en and drdy are timed from CLK by the bound above and from ck_int by their
# own budgets, never from one clock to the other.
set_false_path -from [get_clocks clk] -through [get_ports {en drdy}] -to [get_clocks ck_int]
set_false_path -from [get_clocks ck_int] -to [get_clocks clk]
