* Carry bench: four FA_HYB22_X1 in a ripple chain, CI0 toggled under both propagate patterns
* Every A and B comes through BUF_X2 and holds a propagate pattern, A = 0 and B = 1 first, then
* A = 1 and B = 0 from 8 ns. CI0 rises at 1 and 13 ns and falls 5 ns after each rise.

* SUPPLIES
VDUT vdd_dut 0 {vdd}
VBUF vdd_buf 0 {vdd}

* STIMULUS
VSA seq_a 0 pwl(0 0 8n 0 8.02n {vdd})
VSB seq_b 0 pwl(0 {vdd} 8n {vdd} 8.02n 0)
VSCI seq_ci 0 pwl(0 0 1n 0 1.02n {vdd} 6n {vdd} 6.02n 0 13n 0 13.02n {vdd} 18n {vdd} 18.02n 0)

* INPUT BUFFERS
XBA0 seq_a a0 vdd_buf 0 BUF_X2
XBA1 seq_a a1 vdd_buf 0 BUF_X2
XBA2 seq_a a2 vdd_buf 0 BUF_X2
XBA3 seq_a a3 vdd_buf 0 BUF_X2
XBB0 seq_b b0 vdd_buf 0 BUF_X2
XBB1 seq_b b1 vdd_buf 0 BUF_X2
XBB2 seq_b b2 vdd_buf 0 BUF_X2
XBB3 seq_b b3 vdd_buf 0 BUF_X2
XBCI seq_ci ci0 vdd_buf 0 BUF_X2

* CHAIN, 6 FF ON EVERY SUM AND ON THE CARRY OUT
XFA0 a0 b0 ci0 s0 c1 vdd_dut 0 FA_HYB22_X1
XFA1 a1 b1 c1 s1 c2 vdd_dut 0 FA_HYB22_X1
XFA2 a2 b2 c2 s2 c3 vdd_dut 0 FA_HYB22_X1
XFA3 a3 b3 c3 s3 co vdd_dut 0 FA_HYB22_X1
CS0 s0 0 6f
CS1 s1 0 6f
CS2 s2 0 6f
CS3 s3 0 6f
CCO co 0 6f

.tran 1p 23n 0 5p
.control
set wr_singlescale
set wr_vecnames
run
wrdata carry.dat v(vdd_dut) v(ci0) v(co)
rusage time > time.txt
.endc
.end
