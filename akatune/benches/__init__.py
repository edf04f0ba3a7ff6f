"""Benches of the ilro that signoff runs as commands"""
