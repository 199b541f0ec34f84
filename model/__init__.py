from .link import Link, LinkParams, ParamsError, synthetic_params

__all__ = ["Link", "LinkParams", "ParamsError", "synthetic_params"]
