"""Walspar timing-yield model"""
