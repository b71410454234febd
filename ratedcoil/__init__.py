"""ratedcoil_frontend measurement code and model."""
