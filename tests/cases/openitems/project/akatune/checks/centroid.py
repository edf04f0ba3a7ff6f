"""Centroid check"""
