* ----------------------------------------------------------------------------
* gdrive_spec.spice    channel mode of the plain decks: specification's
* ----------------------------------------------------------------------------
* Named in [spice] include of signoff/lenbandtrim.toml, so that every plain
* deck of that configuration runs the specification's mode: GDRIVE = 0,
* VCOARSE from the bench (0.150 V through 100 Ohm). The command benches take
* the mode from their command line, and check it against this value.

.param gdrive = 0
