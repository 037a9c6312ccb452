"""Layout flow: Magic device generators, klayout.db placement, ring check, pictures."""
