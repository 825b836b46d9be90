* Paper bench: FA_MIR28_X1 with 6 fF on S and CO over the 56 input transitions at 100 MHz
.include benches/sequence.inc
.include benches/pacing.inc

* SUPPLIES
VDUT vdd_dut 0 {vdd}
VBUF vdd_buf 0 {vdd}
VREF vdd_ref 0 {vdd}

* INPUT BUFFERS, LOADED AND UNLOADED
XBA seq_a a vdd_buf 0 BUF_X2
XBB seq_b b vdd_buf 0 BUF_X2
XBCI seq_ci ci vdd_buf 0 BUF_X2
XRA seq_a a_ref vdd_ref 0 BUF_X2
XRB seq_b b_ref vdd_ref 0 BUF_X2
XRCI seq_ci ci_ref vdd_ref 0 BUF_X2

* ADDER
XDUT a b ci s co vdd_dut 0 FA_MIR28_X1
CS s 0 6f
CCO co 0 6f

.tran 20p 570n 0 500p
.control
set wr_singlescale
set wr_vecnames
run
wrdata paper.dat v(vdd_dut) v(a) v(b) v(ci) v(s) v(co) i(vdut) i(vbuf) i(vref)
* the run's CPU time, which CI adds up over the benches
rusage time > time.txt
.endc
.end
