* run of paper_one at tt
