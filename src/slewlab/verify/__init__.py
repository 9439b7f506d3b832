"""Wrappers around Magic, KLayout and netgen for DRC, extraction and LVS."""
