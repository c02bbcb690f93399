* Kit gates from the walk's sources and the self-test sequencer to the column pins, on their own supply
vdrv vdrv 0 {vdd}

* pins the sequencer drives: a kit NAND of the two complements gives the OR of walk and sequencer
xdrv_a0 a0 a0_src a0_seq vdrv 0 sg13g2_nand2_1
xdrv_a1 a1 a1_src a1_seq vdrv 0 sg13g2_nand2_1
xdrv_a2 a2 a2_src a2_seq vdrv 0 sg13g2_nand2_1
xdrv_a3 a3 a3_src a3_seq vdrv 0 sg13g2_nand2_1
xdrv_wlen wlen wlen_src wlen_seq vdrv 0 sg13g2_nand2_1
xdrv_op0 op0 op0_src op0_seq vdrv 0 sg13g2_nand2_1
xdrv_op1 op1 op1_src op1_seq vdrv 0 sg13g2_nand2_1
xdrv_stb stb stb_src stb_seq vdrv 0 sg13g2_nand2_1
xdrv_din din din_src vdrv 0 sg13g2_inv_1
xdrv_range range range_src vdrv 0 sg13g2_inv_1

* sequencer in Icarus (benches/seq_cosim.sv), compiled into the run folder as seq.vvp by benches/columns.py
* The clock comes from the walk, which runs it only in reset and in the self-test: a clock inside
* the Icarus run stopped the column decks with "time reversal in Icarus Shim VPI" at four corners.
aseq_in [clk_src rst_src start_src q] [seq_clk seq_rst seq_start seq_q] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aseq [seq_clk seq_rst seq_start seq_q]
+ [seq_a3 seq_a2 seq_a1 seq_a0 seq_wlen seq_op1 seq_op0 seq_stb] seq
.model seq d_cosim simulation="ivlng" sim_args=["seq.vvp"] delay=1n

* Each bridge drives its pin's complement, so an unknown output reads as a low pin.
aseq_out [seq_a0 seq_a1 seq_a2 seq_a3 seq_wlen seq_op0 seq_op1 seq_stb]
+ [a0_seq a1_seq a2_seq a3_seq wlen_seq op0_seq op1_seq stb_seq] seq_out
.model seq_out dac_bridge out_low={vdd} out_high=0 out_undef={vdd} t_rise=0.2n t_fall=0.2n
