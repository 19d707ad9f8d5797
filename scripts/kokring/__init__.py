"""Bench and measurement code of the kokringcdr receiver slice."""
