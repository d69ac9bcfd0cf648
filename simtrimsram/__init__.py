"""SRAM macro measurement and trim code"""
