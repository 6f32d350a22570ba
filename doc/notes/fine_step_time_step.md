# Transient stalls after some fine-code steps

In a transient that steps the fine code through BUFx2 drivers, the time step sometimes falls to 1 to 2 fs after a step that steers DAC bits to their dump switches (127 to 128, 127 to 0), and the run makes almost no progress for nanoseconds. No node voltage rings while it crawls. With steering switches of one fin a unit (128 fins in bit 7) every such step stalled at tt. With a quarter fin a unit (at least 2) single steps 127 to 128 and 127 to 0 completed in 5 s, while a five-step sequence (127, 128, 127, 0, 255) stalled after the third step. A 10 Gohm shunt on every node (`rshunt`) makes the stall certain, and gear integration or a looser trtol did not help. The cause was not found.

The DCO bench therefore never steps the fine code inside a transient: each band sweep holds one code, and the code search starts every code from its own operating point. Benches that step the fine code (the closed loop) must expect this and avoid `rshunt`.

The major carry itself settles quickly. In the run of codes 127, 128 and 127 (a quarter fin a unit), the DAC current into the ring, averaged over each ring period, was within 0.2 LSB of its final value from the second period after each step (about 0.4 ns), and the carry moved it by 1.41 uA, against a nominal LSB of 1.9 uA.

The DAC has since gone back to one switch fin a unit, which equalises the major carries (note: Major carries short by a fifth to a third of an LSB), so the stall of the first paragraph must again be expected in any transient that steps the fine code with the ring running. The dco bench's carries deck steps through code 0, both codes of each major carry and code 255, with the ring's supply at 0 V and gear integration, and ran without a stall at tt, slow and fast (dco runs with the real tap loads, schematic).

Runs: band 19 at tt with codes 127 to 128, 127 to 0 and the five-step sequence, steering switch sizes as above (scratch, schematic).
