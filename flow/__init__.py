"""Digital flow scripts."""
