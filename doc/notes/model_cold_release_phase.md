# Cold starts of the model bench blind to their release phase

The model bench ran each cold start at release phases of -0.5, 0 and +0.5 DCO period, and in runs tt_4, slow_4 and fast_4 every such triple gave the same fine code at the release, the same first compare and the same lock time. The deck places a release start_error off only before upset_time and restart_error off after it, and the cold runs left upset_time at the deck's 1 us while their release falls near 2.05 us, so all three releases took restart_error, which is 0. The 27 cold runs were nine runs, each made three times.

The cold runs now set upset_time past their stop, so each release phase acts. The logic bench's cold cases release at no error and are not affected.

Runs: model bench at tt, slow and fast as tt_4, slow_4 and fast_4 (model), their cold decks read again.
