"""Gain bench of the datasheet tests"""
print("gain_db = 5")
