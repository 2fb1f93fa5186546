"""hemlock-pixel measurement code"""
