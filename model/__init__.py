"""Outquad model and measurement code"""
