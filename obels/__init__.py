"""OBELS pixel channel: measurement scripts, production trim search and model."""
