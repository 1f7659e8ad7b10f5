"""apadrop sizing tool"""
