"""Device tables, hand analysis and the paper study."""
