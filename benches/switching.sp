switching bench of ring_filter, all twelve code changes
.include spice/ring_filter.sp

.param first=0.2u interval=1.5u edge=100p
.param tstop={first+12*interval}
.options method=gear reltol=1e-5 vntol=1e-8 abstol=1e-15 trtol=1

* SUPPLY AND PORTS
vvdd vdd 0 {vdd}
vvss vss 0 0
rin rf_in 0 50
rout rf_out 0 50

* CODE PINS
* band_control drives the code pins through d_cosim, from build/cosim (make cosim). The
* stimulus file holds its clock, a reset pulse at 20 ns and a band request 100 ns before each
* rising clock edge at first+k*interval, so the code walks 00 01 00 10 00 11 01 10 01 11 10 11 00
* and takes every ordered pair once. The file's times must be kept in step with first and
* interval. Each code edge starts 100 ps after its clock edge, the delay of d_cosim.
astimulus [clk rst_n band1 band0] stimulus
.model stimulus d_source input_file="$ROOT/benches/switching_stimulus.txt"
acontrol [band1 band0 rst_n clk] [code1_d code0_d] band_logic
.model band_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/band_control_cosim.vvp"] delay=100p
abridge [code0_d code1_d] [code0_src code1_src] code_dac
.model code_dac dac_bridge out_low=0 out_high={vdd} t_rise={edge} t_fall={edge}
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k

xdut rf_in rf_out code0 code1 vdd vss ring_filter

* A 4 ns print step caps the solver's step between the code changes, where the circuit is at
* rest; near each edge the step control of reltol and trtol sets a far finer step. Against a
* 1 ns step it halves the time points, and at ss and ff it moved no drive line's excursion or
* bank device voltage by 1 uV and read the settling up to 3 ns longer (scratch runs at ss and
* ff, extracted). In the whole run the fault no_break_before_make runs this deck at eight
* corners two at a time, and those runs set the whole run's time.
.tran 4n {tstop}

.control
set num_threads=1
set filetype=binary
run
write switching.raw
.endc

.end
