# Model DCO off by 3 to 4% at the fast bands

The first DCO fit for the cold start gave the period at fine code 128 as a base plus one weight for each band bit. Against the 64 bands at code 128 it was 3.2% off at band 0 at tt and 4.0% at slow, and 1.1% off at band 5, where 5.0 GHz lies at slow, so the search and the fine preset there ran on a ring about a quarter of a band step away from the transistors. The period is not linear in the band code over the whole range but bends toward the fast bands, by an amount no single bit weight can take up. A bend over y = band / 63 of the form a y^2 + b y^3 + c y^4 was added to the fit, and the bit weights still carry each carry's own step. The largest error against every transistor run of the bench dropped to 0.12% at tt and 0.37% at slow.

Runs: model bench at tt and slow (signoff sim, first fit), then the band tables of those runs refitted offline, then the model bench at tt and slow again (model fit against schematic runs).
