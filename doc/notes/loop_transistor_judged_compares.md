# Too few judged compares in the fast transistor run

With every device at 20 nm, the fast transistor run of the loop bench started at -3.00 ps and held seven of its ten later compares within 1 ps (-2.11, +0.44, -0.83, -0.01, -0.46, +2.14, +0.36, -0.33, +0.65, +1.91 ps), so only four compares were judged and loop.sign_errors counted the two short of six, though no decision or correction went the wrong way. Before the change the same run judged six. The loop was in lock and tight, and the check had too little to judge by, not a wrong sign.

A start at -6 ps alone gave ten judged compares at fast, but the loop, pulling in at about 0.5 ps a cycle, had not crossed zero by the tenth (-6.00 to -1.14 ps), so every decision had one sign and the run counted one. Between the two starts no first error gives both six judged compares and both signs with any margin at fast. The transistor run now starts at -6 ps and takes a +10 ps step of its phase after its fifth compare (the reference moved 10 ps earlier), so that the detector must decide and the loop must correct in both directions within its ten cycles. The rule of six judged compares and of both signs is unchanged.

Runs: the loop bench at fast with the first compare at -3 and at -6 ps, and at tt and slow at -6 ps (schematic, scratch).
