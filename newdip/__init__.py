"""Newdip measurement code and stage model."""
