"""Device sizing tools."""
