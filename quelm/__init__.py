"""Quelm drivers for the MCML cell library"""
