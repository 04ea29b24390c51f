"""Liberty views of the SNARL cells, characterised with ngspice on the extracted netlists."""
