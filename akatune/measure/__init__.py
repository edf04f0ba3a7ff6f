"""Own measurements on bench output"""
