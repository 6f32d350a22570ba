# Logic outputs in the wrong order through d_cosim

d_cosim connects the bits of its output list to the ports of the top module in their declared order (band, fine, p, dtc_code, div_rst, gear), each vector MSB first. A version of the loop deck grouped the outputs by the block they drive and listed div_rst after p, so div_rst carried dtc_code[7] and every code bit moved down by one. The divider was released and reset every few cycles (58 releases in 1 us) and the DTC saw the wrong codes. The deck now lists the outputs in the port order of pll_cosim and keeps the grouping only to choose which bits pass through kit buffers. Loop bench at tt, all blocks stand-ins.
