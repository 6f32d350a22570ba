# Settling runs stopping on the stand-in divider's output

The settling runs at tt and fast stopped with the time step too small under the 3, 2 and 1.5 ps caps, on the branch of the stand-in divider's output source, and went through only with `chgtol=1e-17 trtol=1` added, so both corners started there. The stand-in drove the transistor SAFF's data inputs from ideal voltage sources. When the latch regenerates, its kickback into d and d_b is charge into a source with no impedance, and the branch current of that source is what the step control could not follow.

The stand-in's outputs now drive the SAFF through 3 kOhm, about the 3-fin output inverters of div_release. The settling deck at tt then went through at the first solver set (3 ps cap, no charge tolerance) in 20 CPU minutes, with the lock error -1.30 ps, the largest settled error 2.60 ps and no count error, against -1.31, 2.53 and 0 with the charge tolerance set (settling deck of the loop run at tt, schematic, run by hand from its folder). Making the stand-in's count and arming choices smooth tanh steps instead of jumps did not help on its own: the same deck stopped under all three caps again. Both changes are kept, and the settling run at tt starts at the first solver set.

At fast the settling deck with the same stand-in, run by hand under the 2 ps cap that fast starts from, stopped at 547 ns of 561 with the step too small on the ground source's branch, a failure the output resistance does not touch. The fast settling run still starts with the charge tolerance set.
