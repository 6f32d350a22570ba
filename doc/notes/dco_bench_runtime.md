# DCO bench runtime over the four-minute aim

A DCO bench run measures every band at codes 0 and 255 in Gray order, holding each band for the bit's buffer settling, half a period and 1.8 periods, then finds the codes of 4.0, 4.5 and 5.0 GHz from the operating point of each code. With a 2 ps step throughout, the stock ngspice took 612 s of CPU at tt, 354 s at fast and about 1330 s at slow for one wire scale, nearly all of it in the two band sweeps (about 5.5 s a simulated nanosecond at tt).

The cost per time point is set as much by the kit cells as by the DCO: taking the six band buffers, the three tap loads and the two tie cells out of a sweep deck cut its time from 7.7 s to 3.1 s, because each kit cell brings its extracted parasitic network. The stepped-band approach already measures one period a band. The sweeps now run in two halves, and the slower half takes a step of about a 55th of its shortest period, capped at 3 ps, since steps of 4 ps and near 8 ps failed now and then with "timestep too small" and fell back to 2 ps. That change alone cut the slow bench at wire scale 2 from 287 s to 76 s in the faster ngspice build, and moved f_high by 0.2%.

Runs: the DCO bench at all corners and both wire scales with the stock and the faster ngspice; a tt sweep deck with and without the kit cells (scratch).
