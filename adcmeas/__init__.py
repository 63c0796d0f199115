"""Measurements that the converter's benches make from their sample files."""
