"""Generator of the kh_lp low-leakage flip-flop library for SKY130."""
