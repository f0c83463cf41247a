"""Shemta product code: static linearity from bit weights and from self-test counts."""
