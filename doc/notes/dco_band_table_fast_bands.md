# Fast bands of the band table read before the ring has settled

The band table steps through the bands in one transient, starting 6 ns after the supply ramp at band 63. With band 63 held for 24 ns before the first band step instead (tt, wire scale 1, first-gate tap loads, schematic, scratch runs settle_probe of the tap-load comparison), band 0 read 8.7453 GHz at code 0 where the table reads 8.7850 GHz, 0.45% lower, and 9.6300 GHz at code 255 where it reads 9.6029 GHz, 0.28% higher. Bands 1 to 7 moved by 0.03% to 0.22%, and bands 19 and 28 stayed within 0.03%. Band 63's own period is settled well before 6 ns, so some slower state that only the fast bands feel is still moving at the first band step. Which node it is was not found.

The table therefore compresses the fast bands' fine span: band 0's mean fine step reads 0.0349% where the longer hold gives 0.0378%. No row is close to its limit because of it (f_high at tt would read 9.630 GHz against 9.603), and the 4.0 to 5.0 GHz bands, whose codes and steps the benches use, are within 0.03%. The bench's check that band 0 in the table matches the start-up run within 1% passes with this error inside it.

Not corrected yet. The node is to be found in a start-up deck, and the fix is a settle before the first band step long enough for that node, or a table that runs the fast bands last.
