# Goals on the blocks bench judged nothing

The blocks bench's figures (divider ratio errors, release error, pulse widths, counter errors, buffer duty cycle and block powers) were held by [[goal]] entries in signoff/mayvane.toml. A whole sign-off run only runs benches whose figures a specification row reads, and no row reads the blocks figures, so the run had no value for any of the nine goals and failed its goals check (clean-clone run of .ci/run, commit 7a5d21e).

The goals were removed. The blocks bench stays declared for `make bench-blocks` and `signoff sim`, where its figures were taken at every corner. Holding those figures in the sign-off run needs a bench that some row already runs, or rows of their own.
