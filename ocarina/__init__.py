"""ocarina-latch design scripts and measurements."""
