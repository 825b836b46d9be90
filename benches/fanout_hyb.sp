* Fanout bench: FA_HYB22_X1 driving FO-4, FO-8 and FO-16 of INV_X1 on S and CO over the 56 input transitions at 100 MHz
.include benches/sequence.inc
.include benches/pacing.inc

* SUPPLIES
VDUT vdd_dut 0 {vdd}
VBUF vdd_buf 0 {vdd}
VLOAD vdd_load 0 {vdd}

* LOADS: INV_X1 inputs, repeated and never multiplied
.subckt LOAD4 in vdd vss
XL1 in y1 vdd vss INV_X1
XL2 in y2 vdd vss INV_X1
XL3 in y3 vdd vss INV_X1
XL4 in y4 vdd vss INV_X1
.ends

.subckt LOAD8 in vdd vss
XL1 in vdd vss LOAD4
XL2 in vdd vss LOAD4
.ends

.subckt LOAD16 in vdd vss
XL1 in vdd vss LOAD8
XL2 in vdd vss LOAD8
.ends

* FO-4
XBA4 seq_a a_fo4 vdd_buf 0 BUF_X2
XBB4 seq_b b_fo4 vdd_buf 0 BUF_X2
XBCI4 seq_ci ci_fo4 vdd_buf 0 BUF_X2
XDUT4 a_fo4 b_fo4 ci_fo4 s_fo4 co_fo4 vdd_dut 0 FA_HYB22_X1
XLS4 s_fo4 vdd_load 0 LOAD4
XLCO4 co_fo4 vdd_load 0 LOAD4

* FO-8
XBA8 seq_a a_fo8 vdd_buf 0 BUF_X2
XBB8 seq_b b_fo8 vdd_buf 0 BUF_X2
XBCI8 seq_ci ci_fo8 vdd_buf 0 BUF_X2
XDUT8 a_fo8 b_fo8 ci_fo8 s_fo8 co_fo8 vdd_dut 0 FA_HYB22_X1
XLS8 s_fo8 vdd_load 0 LOAD8
XLCO8 co_fo8 vdd_load 0 LOAD8

* FO-16
XBA16 seq_a a_fo16 vdd_buf 0 BUF_X2
XBB16 seq_b b_fo16 vdd_buf 0 BUF_X2
XBCI16 seq_ci ci_fo16 vdd_buf 0 BUF_X2
XDUT16 a_fo16 b_fo16 ci_fo16 s_fo16 co_fo16 vdd_dut 0 FA_HYB22_X1
XLS16 s_fo16 vdd_load 0 LOAD16
XLCO16 co_fo16 vdd_load 0 LOAD16

.tran 20p 570n 0 500p
.control
set wr_singlescale
set wr_vecnames
run
wrdata fanout.dat v(vdd_dut) v(a_fo4) v(b_fo4) v(ci_fo4) v(s_fo4) v(co_fo4) v(a_fo8) v(b_fo8) v(ci_fo8) v(s_fo8) v(co_fo8) v(a_fo16) v(b_fo16) v(ci_fo16) v(s_fo16) v(co_fo16)
* the run's CPU time, which CI adds up over the benches
rusage time > time.txt
.endc
.end
