"""Elvaquad coefficient compiler."""
