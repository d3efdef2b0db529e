"""Benches that run the kit's tools on sheets of library cells"""
