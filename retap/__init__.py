"""Retap: generators for a 32-tap DLL timing core on SKY130 and SG13G2."""
__version__ = "0.1.0"
