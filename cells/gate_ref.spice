../build/standin/gate_ref.spice