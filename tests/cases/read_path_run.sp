Marks of a two-read run for the read path measurement tests
* ==============================================================================
* read_path_run.sp          reads, wordlines and table of a read path run
* ==============================================================================
* Goes with read_path_run.log and the table that tests/test_read_path.py
* builds: rising edges at 500 and 1500 ns, 0xFEFE on row 2, then 0x0101
* on row 3.
*@ cycle 500 read 0xfefe
*@ cycle 1500 read 0x0101
*@ wordline 500 rwl2
*@ wordline 1500 rwl3
*@ table read_path_tran.txt clk lato rwl2 rwl3 vgnda vddp dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 xrb0.x xrb1.x xrb2.x xrb3.x xrb4.x xrb5.x xrb6.x xrb7.x
.end
