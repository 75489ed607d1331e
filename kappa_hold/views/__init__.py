"""Abstract and model views of the kh_lp cells."""
