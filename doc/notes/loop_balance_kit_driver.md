# Detector balance with its code bits on the kit driver

The detector balance deck drove the DTC's eight code bits through BUFx2 cells, each with its extracted parasitic network. A code's bits change on the reference's fall 1.5 periods before the edge that uses it, so only their settled levels reach the DTC at the compare. The bits are now ramps over the kit buffer's edge behind its drive resistance, as in the loop decks, and the reference and data edges still come from BUFx2 cells. The deck's options are unchanged (`abstol=1e-10 chgtol=1e-17 trtol=1`, 50 ps cap).

| Corner | Balance, BUFx2 code bits | Balance, kit driver | CPU, BUFx2 code bits | CPU, kit driver |
| --- | --- | --- | --- | --- |
| tt | +0.396 ps | +0.394 ps | 168 s | 115 s |
| slow | +0.116 ps | +0.143 ps | 159 s | 118 s |
| fast | +0.530 ps | +0.522 ps | 210 s | 147 s |

The balances with BUFx2 code bits are those of the previous revision's runs, and their CPU times come from the file times of those runs at tt and slow and from the balance alone run again at fast. The kit driver's figures are those of this revision's loop bench runs. The mean over the four codes moved by at most 0.027 ps and a single code's balance by at most 0.16 ps (code 26 at slow, where the latch decides within about 0.1 ps of the balance, see Detector balance failing its fine pass at slow). The balance alone with the kit's edge and resistance rounded as the bench prints them gave +0.395, +0.103 and +0.526 ps, so the last digits of the drive move the slow figure by a few hundredths. The balance only sets the point about which the transistor run's decisions are judged, with a 1 ps threshold, so a change in the mean of up to 0.05 ps is accepted.

Three cheaper option sets were tried on the fast balance with the BUFx2 code bits and not kept.

| Options | Result |
| --- | --- |
| `abstol=1e-10 chgtol=1e-17` (trtol left at its default) | time step too small at 2.08 ns on a code buffer's node |
| `abstol=1e-10 cshunt=1e-17 trtol=1` | time step too small at 0.03 ns on the same node |
| `abstol=1e-10 chgtol=1e-16 trtol=1` | 120 CPU-s, mean +0.646 ps |

The looser charge tolerance moved the measured lag of a given data edge by up to 0.49 ps, as much as the balance itself, so the tighter one stays.

Runs: s4_loop_tt_1, s4_loop_slow_1 and s4_loop_fast_1 (schematic), and the balance of the loop bench alone at tt, slow and fast with the kit driver, and at fast with the BUFx2 code bits under four option sets, each with the previous revision's corner files (scratch, schematic).
