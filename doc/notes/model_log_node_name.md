# Model deck failed on a node named error

The first model bench run at tt stopped after every transistor run had passed, with "model_loop.sp: error -108.168". The deck's detector node was called error, ngspice lists every node's initial value in its log, and the project's run wrapper fails a deck whose log holds a line with the word error. The node is now lag (the divider edge minus the DTC edge, in ps), and no node, source or model of the deck carries the word.

Runs: model bench at tt (signoff sim), then the same deck by hand with the node renamed (model).
