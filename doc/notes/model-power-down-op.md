# Model operating point with the power-down activity node

The model's power-down scales every drive of its outputs and bias ports by an activity, the
voltage of an internal node that follows pd with a first-order lag. With the activity taken
straight from that node, the model bench at tt (`signoff sim signoff/gonfalon_swing.toml model
--corner tt`, extracted core) stopped in its first run of the model, the open loop with the stage
load: gmin and source stepping failed, the transient operating point ended with "timestep too
small", and every node was NaN. The transistor extraction before it had passed, and the same
deck with the model from before power-down solved at once.

Removing either the weak pull on the outputs or the one on the bias ports also let the deck solve,
so the failure came from the search for the operating point and not from the solution itself. We
clamp the activity to 0 to 1 in the model, and the same deck then solved with the same output
(-0.216 mV differential, as before power-down was added).
