# Detector sampled 7 ps late and held a stale decision

The first detector drove the StrongARM input pair straight from d and d_b. Swept across the DTC output edge at tt, it still returned q = 1 when d rose up to 6 ps after clk and flipped only at +7 ps, so its time offset was about +7 ps against the 0.5 ps target. One-fin inverters on the data (each side driven from the other data line, so the polarity holds) brought the flip to about +5 ps. Loading them with 0.7 fF seemed to centre it, but a sweep that alternated ±1 ps showed the latch keeping its previous decision.

The cause was incomplete regeneration. When the data changes inside the evaluation, the input device of the side that started to discharge turns off, so reset_b (or set_b) stopped at 0.2 to 0.3 V instead of ground, and the SR latch only followed it from some states. An always-on one-fin NMOS between the two source nodes of the cross-coupled pair (as in the usual sense-amplifier flip-flop) gives the losing side its path to ground, and the outputs now reach the rails within about 40 ps. With the latch fixed the loading capacitor was reduced to 0.28 fF. Single-fin NAND gates in the SR latch cut the kick from q and q_b back into set_b and reset_b, which had left 0.5 ps of hysteresis. At tt the decision now flips between -0.04 and +0.16 ps when d is moved later and between -0.44 and -0.24 ps when it is moved earlier. A single sweep puts the flip near +0.3 ps at fast and near -0.8 ps at slow, and ±1 ps is resolved to full levels within 32 to 72 ps at all three corners.

Runs: DTC output (code 64) as clk, d and d_b through BUFx2 placed 4 to 0.15 ps before and after it, each stage of the change at tt and the final version at slow and fast, with a 1 ps maximum step (scratch, schematic).
