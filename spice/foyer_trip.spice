* foyer-trip top level

* analog slice and logic buffers
.subckt foyer_trip_analog VDD VSS RAIL VREF CLK RST_N FLAG DONE
+ CLKL RSTL CALL SIGNL MAG4L MAG3L MAG2L MAG1L MAG0L HALFL DONEL

* rail divider and input mux
xdiv RAIL TAP VSS divider
xmux TAP VREF CAL INP INN VDD VSS DONEM RAIL input_mux

* comparator core and output latch
xcore INP INN CLKC VREF SIGN MAG4 MAG3 MAG2 MAG1 MAG0 HALF OUTP OUTN VDD VSS core
xout OUTP OUTN FLAG VDD VSS output_latch

* clock and reset input buffers
* separate clock buffers keep the logic's load off the core's clock edge
xckc CLK VSS VSS VDD VDD CLKC sky130_fd_sc_hd__clkbuf_2
xckl CLK VSS VSS VDD VDD CLKL sky130_fd_sc_hd__clkbuf_2
xrst RST_N VSS VSS VDD VDD RSTL sky130_fd_sc_hd__buf_2

* logic output buffers
xbcal CALL VSS VSS VDD VDD CAL sky130_fd_sc_hd__buf_2
xbsign SIGNL VSS VSS VDD VDD SIGN sky130_fd_sc_hd__buf_2
xbmag4 MAG4L VSS VSS VDD VDD MAG4 sky130_fd_sc_hd__buf_2
xbmag3 MAG3L VSS VSS VDD VDD MAG3 sky130_fd_sc_hd__buf_2
xbmag2 MAG2L VSS VSS VDD VDD MAG2 sky130_fd_sc_hd__buf_2
xbmag1 MAG1L VSS VSS VDD VDD MAG1 sky130_fd_sc_hd__buf_2
xbmag0 MAG0L VSS VSS VDD VDD MAG0 sky130_fd_sc_hd__buf_2
xbhalf HALFL VSS VSS VDD VDD HALF sky130_fd_sc_hd__buf_2
xbdone DONEL VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
* DONE for the mux has its own buffer, so the pin's load does not delay the hand-over
xbdonm DONEL VSS VSS VDD VDD DONEM sky130_fd_sc_hd__buf_2
.ends foyer_trip_analog

* whole slice with the calibration logic as kit cells
.subckt foyer_trip VDD VSS RAIL VREF CLK RST_N FLAG DONE
xana VDD VSS RAIL VREF CLK RST_N FLAG DONE
+ CLKL RSTL CALL SIGNL MAG4L MAG3L MAG2L MAG1L MAG0L HALFL DONEL foyer_trip_analog
xlogic CLKL RSTL FLAG CALL SIGNL MAG4L MAG3L MAG2L MAG1L MAG0L HALFL DONEL VDD VSS cal_search
.ends foyer_trip
