"""ANCIL: typed layout primitives for IHP SG13G2."""

from ancil.core import FieldError, Primitive

__all__ = ["FieldError", "Primitive"]
