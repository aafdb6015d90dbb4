"""Spradel modulator measurement and model code"""
