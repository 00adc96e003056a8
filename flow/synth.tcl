# Calibration logic synthesis

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir build/synth
file mkdir $out_dir

# Read the design
puts "synth: reading rtl/cal_search.sv"
read_liberty -lib $liberty
read_slang -D SYNTHESIS --top cal_search rtl/cal_search.sv

# Map to the standard cells
# Low-power cells with extra supply pins, probe cells and the weak _0 sizes are kept out of the mapping.
set dont_use {-dont_use *lpflow* -dont_use *probe* -dont_use *_0}
puts "synth: mapping to sky130_fd_sc_hd"
synth -top cal_search -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# Tie constants and isolate ports
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
splitnets
opt_clean -purge

# Check and write
check -assert -mapped
tee -o $out_dir/cal_search.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out_dir/cal_search.v
puts "synth: wrote $out_dir/cal_search.v"
