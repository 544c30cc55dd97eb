"""Testbenches for giera_logic"""
