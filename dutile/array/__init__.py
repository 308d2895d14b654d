"""Unary matrix of the DAC array: switching order (order.py); assembly comes later."""
