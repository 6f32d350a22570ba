# A goal on the loop's largest error failed the sign-off run

The loop's largest settled error (loop.max_error_ps) was first held by a [[goal]] entry in signoff/mayvane.toml. A goal only reads figures that a specification row of the run's configuration already reads, and no row read loop.max_error_ps, so the whole sign-off run had no value for it and its goals check failed. The cause is the same as for the blocks bench's goals.

The goal was replaced by the project's own row lock_max_error (at most 10 ps), which puts the figure into the run and judges it at every corner the loop bench runs.
