"""Layout generation: Magic device generators, klayout.db placement and wiring."""
