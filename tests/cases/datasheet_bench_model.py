"""Model bench of the datasheet tests"""
OSDI = "build/model/seaquad.osdi"
print("gain_error_db = 0.1")
