"""SILTRIMSAR measurement and planning code."""
