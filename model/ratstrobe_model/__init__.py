from . import figures
from .loop import Loop
from .modulator import Modulator
from .parameters import ModelError, ParameterError, Parameters

__all__ = ["figures", "Loop", "Modulator", "ModelError", "ParameterError", "Parameters"]
