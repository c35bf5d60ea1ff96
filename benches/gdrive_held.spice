* ----------------------------------------------------------------------------
* gdrive_held.spice    channel mode of the plain decks: held
* ----------------------------------------------------------------------------
* Named in [spice] include of signoff/lenbandtrim_held.toml, so that every
* plain deck of that configuration runs the held mode: GDRIVE = 1, gate_ref
* drives the VCOARSE node and the VCOARSE pin is left open. The command
* benches take the mode from their command line (--held), and check it
* against this value.

.param gdrive = 1
