"""Layout generator: hand schematic -> columns -> placement -> routing -> GDS."""
