"""nldm"""
