# The model's operating point ended in nan

The first build of model/pulser.va failed at time zero in every deck. Dynamic gmin, true gmin and source stepping all failed, ngspice fell back to a transient operating point and stopped with a time step too small, and the last node voltages of the outputs, the counter bits and IREF read nan.

The model's smooth thresholds (the input levels, the DATA sign and the counter bits) used plain tanh. We clamped every tanh argument to ±20 in one function (`limited_tanh`), where tanh is within 1e-17 of its limit, and the operating point converged at once in the tuning, search and spectrum decks. With the clamp on only one of the three kinds of threshold it still failed, so each of them could start it. A lone tanh of a large argument in a small test module converged, so we take it that the model's chain of nearly flat thresholds let Newton's steps run away rather than that tanh itself gives nan.

tests/test_pulser_model.py runs the compiled model from its operating point on every test run.

This note comes from runs of the model alone; no transistor simulation was involved.
