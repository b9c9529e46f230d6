"""Design scripts of the integer-N ring synthesizer."""
