"""Sign-off runners (DRC, LVS, extraction) and the parsers of their verdicts."""
