"""Edge-by-edge model of the onefold injection loop, fitted to block runs on the transistors."""
