"""prolux bench and measurement code."""
