"""Measurements and the bench tester of the eldlogratio front end."""
