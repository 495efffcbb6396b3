Datasheet

@characteristics@

end
