"""SNARL: cell layout synthesiser for IHP SG13G2."""
