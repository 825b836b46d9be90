* run of paper_two at tt
