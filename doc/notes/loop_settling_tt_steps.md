# Settling run at tt stopping under three step caps

With the loop filter's word bridged out of the logic as 14 more observed outputs, the settling run at tt stopped with the time step too small under the 3, 2 and 1.5 ps caps (the last at 129 ns, on the branch of the stand-in divider's output source) and ran through with `chgtol=1e-17 trtol=1` added at 3 ps. The three failed attempts cost about 18 minutes, and the run that went through about as long again (loop run at tt, schematic, on a loaded machine). Before the word was bridged, the same run had gone through with the 3 ps cap. The failure point moves with any change to the deck, as at fast.

The settling run at tt now starts with the added options, as at fast, so the deck that the sign-off runs goes through at its first attempt. The slow corner's settling run still goes through with the 3 ps cap and starts there.
