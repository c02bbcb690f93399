* Kit inverters from the walk's sources to the column pins, on their own supply
vdrv vdrv 0 {vdd}
xdrv_a0 a0 a0_src vdrv 0 sg13g2_inv_1
xdrv_a1 a1 a1_src vdrv 0 sg13g2_inv_1
xdrv_a2 a2 a2_src vdrv 0 sg13g2_inv_1
xdrv_a3 a3 a3_src vdrv 0 sg13g2_inv_1
xdrv_wlen wlen wlen_src vdrv 0 sg13g2_inv_1
xdrv_op0 op0 op0_src vdrv 0 sg13g2_inv_1
xdrv_op1 op1 op1_src vdrv 0 sg13g2_inv_1
xdrv_din din din_src vdrv 0 sg13g2_inv_1
xdrv_range range range_src vdrv 0 sg13g2_inv_1
xdrv_stb stb stb_src vdrv 0 sg13g2_inv_1
