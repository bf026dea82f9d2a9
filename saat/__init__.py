"""Measurements and post scripts of the saat temperature sensor."""
