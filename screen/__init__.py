"""Production droop screen of the LITHE hold, by the rule of doc/screen.rst."""
