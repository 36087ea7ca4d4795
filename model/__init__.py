"""rhimir channel model: the triode gain law, the two-pole response and the input noise."""
