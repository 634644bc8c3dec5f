"""junctionref measurements"""
